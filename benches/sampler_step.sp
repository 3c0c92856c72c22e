babtrack sampler step settling after a 2 mA load step
.param venv=1.6 iout=0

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
xamp env out amp_out pgate ngate ib_amp avdd 0 linear_amplifier
vamp amp_out out 0
xsmp pgate ngate out isense_smp ib_smp avdd 0 current_sampler
vsense isense_smp isense_cmp 0
xcmp isense_cmp pwm ib_cmp avdd 0 current_comparator
cpwm pwm 0 100f

* LOAD AND STEP
* The PA's 25 ohm is returned to the envelope voltage, so it damps out as the board
* does and draws no DC current. With 20 pF alone the amplifier rings near 250 MHz,
* and at +30 mA it oscillates.
iload out 0 pwl(0 0 1u {iout})
istep out 0 pwl(0 0 3u 0 3.001u 2m)
cload out 0 20p
rterm out term 25
vterm term 0 {venv}

.save i(vamp) i(vsense)
.tran 0.1n 3.2u 0 0.2n uic

.control
run
.endc
.include measure_step.inc
.end
