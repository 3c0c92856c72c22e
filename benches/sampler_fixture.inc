* SUPPLY AND BIAS
* Supply, bias and load rise together from zero, so the run needs no operating point.
vavdd avdd 0 pwl(0 0 1u {vdd})
iamp ib_amp 0 pwl(0 0 1u 20u)
ismp ib_smp 0 pwl(0 0 1u 20u)
icmp ib_cmp 0 pwl(0 0 1u 20u)

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv}
renv envsrc env 50

* AMPLIFIER, SAMPLER AND COMPARATOR
xamp env out amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
vamp amp_out out 0
xsmp pgate ngate out isense_smp ib_smp avdd 0 current_sampler
vsense isense_smp isense_cmp 0
xcmp isense_cmp pwm ib_cmp avdd 0 avdd 0 current_comparator
cpwm pwm 0 100f

* LOAD
* The PA load, with the inductor's share of its current fed in as DC, so the
* amplifier supplies exactly iout. Without the 25 ohm the amplifier rings near
* 250 MHz, and at +30 mA it oscillates.
xload out pa_load
icoil 0 out pwl(0 0 1u {venv/25 - iout})
