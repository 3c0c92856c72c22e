* SUPPLY AND BIAS
* Supply and bias rise in 20 ns with the coil's share of the load already in place, so
* the run needs no operating point. Both currents are still to seven digits from 0.3 us
* (ss_cold, 30 mA either way). Setting out to the envelope by .ic as well cost about a
* quarter more iterations.
vavdd avdd 0 pwl(0 0 20n {vdd})
iamp ib_amp 0 pwl(0 0 20n 20u)
ismp ib_smp 0 pwl(0 0 20n 20u)
icmp ib_cmp 0 pwl(0 0 20n 20u)

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv}
renv envsrc env 50

* AMPLIFIER, SAMPLER AND COMPARATOR
xamp env out amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
vamp amp_out out 0
xsmp pgate ngate out isense_smp ib_smp avdd 0 avdd 0 current_sampler $ Kelvin pins on the supplies
vsense isense_smp isense_cmp 0
xcmp isense_cmp pwm ib_cmp avdd 0 avdd 0 current_comparator
cpwm pwm 0 100f

* LOAD
* The PA load, with the inductor's share of its current fed in as DC, so the
* amplifier supplies exactly iout. Without the 25 ohm the amplifier rings near
* 250 MHz, and at +30 mA it oscillates.
xload out pa_load
icoil 0 out dc {venv/25 - iout}
