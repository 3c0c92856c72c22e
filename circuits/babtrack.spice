.subckt babtrack env out sw avdd pvdd gnd
xamp env out out pgate ngate ib_amp avdd gnd linear_amplifier
xsmp pgate ngate out isense ib_smp avdd gnd current_sampler
xcmp isense pwm ib_cmp avdd gnd current_comparator
xsws pwm sw pvdd gnd switching_stage
xbias ib_amp ib_smp ib_cmp avdd gnd bias_cell

* WIRE LOADS
xwire_out out gnd cparasitic c=300f $ output bus across amplifier and sampler
xwire_pgate pgate gnd cparasitic c=80f
xwire_ngate ngate gnd cparasitic c=80f
xwire_isense isense gnd cparasitic c=40f
xwire_pwm pwm gnd cparasitic c=60f $ comparator to driver chain
xwire_bias1 ib_amp gnd cparasitic c=30f
xwire_bias2 ib_smp gnd cparasitic c=30f
xwire_bias3 ib_cmp gnd cparasitic c=30f
.ends babtrack
