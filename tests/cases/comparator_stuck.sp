comparator measures on a pwm that never moves
* the current ramps as in the bench, but pwm stays low, so no threshold is found
vavdd avdd 0 3.3
isample 0 feed pwl(0 0 1u 0 1.2u 400u 1.5u 400u 3.5u -400u 5.5u 400u
+ 5.7u 450u 5.76u -450u 5.9u -450u 5.96u 450u)
vmeter feed 0 0
vpwm pwm 0 dc 0
.tran 0.1n 6.1u 0 0.1n
.control
run
.endc
.include ../../benches/measure_comparator.inc
.end
