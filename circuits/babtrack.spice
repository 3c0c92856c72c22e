.subckt babtrack env en out sw avdd pvdd vss pvss
xamp env out out pgate ngate ib_amp en en_b avdd vss linear_amplifier
xsmp pgate ngate out isense ib_smp avdd vss avdd vss current_sampler $ Kelvin pins on the supplies
xcmp isense pwm ib_cmp en en_b avdd vss current_comparator
xsws pwm sw pvdd pvss switching_stage
xbias en en_b ib_amp ib_smp ib_cmp avdd vss bias_cell

* DECOUPLING
xdecap vss avdd vss vss sg13_hv_nmos w=10u l=10u ng=1 m=230 $ 100 pF, 23000 um2 of gate

* WIRE LOADS
xwire_out out vss cparasitic c=300f $ output bus across amplifier and sampler
xwire_pgate pgate vss cparasitic c=80f
xwire_ngate ngate vss cparasitic c=80f
xwire_isense isense vss cparasitic c=40f
xwire_pwm pwm vss cparasitic c=60f $ comparator to driver chain
xwire_bias1 ib_amp vss cparasitic c=30f
xwire_bias2 ib_smp vss cparasitic c=30f
xwire_bias3 ib_cmp vss cparasitic c=30f
.ends babtrack
