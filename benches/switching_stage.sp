babtrack switching stage falling-edge dead time on the stage alone
.param duty={1.6 / vdd} period=100n
.include board.sp

* SUPPLIES
vpvdd pvdd 0 {vdd}
vpvss pvss 0 0

* PWM
* The comparator's output inverter, about 300 ohm at its weakest, with ns edges
vpwm pwm_source 0 pulse(0 {vdd} 20n 1n 1n {duty * period - 1n} {period})
rpwm pwm_source pwm 300

* STAGE, COIL AND LOAD
* The coil starts at the load's 64 mA and out at 1.6 V, so the run repeats itself
* from the first period and the coil current pulls sw down at every falling edge.
xdut pwm sw pvdd pvss switching_stage
xcoil sw out board_inductor current=64m
rload out 0 25
cout out 0 100n ic=1.6

.save v(sw) v(pwm) v(pvdd)
.tran 0.1n 430n 0 0.1n uic

.control
run
let half = v(pvdd)[length(v(pvdd)) - 1] / 2
let periods = 3
meas tran first_edge when v(pwm)=$&half rise=2
meas tran last_edge when v(pwm)=$&half rise=5
let body_fall = (v(sw) lt -0.4) * (v(pwm) lt half)
meas tran fall_body_s integ body_fall from=first_edge to=last_edge
let fall_body_ns = fall_body_s / periods * 1e9
print fall_body_ns
.endc
.end
