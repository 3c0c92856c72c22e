dead-time measures without the low-side current
* The known-answer signals without the low-side switch current, so no shoot-through
* figure can be formed.
vavdd avdd 0 3.3
vsw sw 0 pwl(0 3.2 40n 3.2 40.5n 0 40.7n -0.8 43.7n -0.8 43.9n 0 77.9n 0 78.1n -0.8 79.3n -0.8 79.5n 0 80n 3.2) r=0
vpwm pwm 0 pwl(0 3.3 39.4n 3.3 39.6n 0 77.4n 0 77.6n 3.3 80n 3.3) r=0
vhigh ihigh 0 pwl(0 0.06 39.95n 0.06 40.05n 0.004 40.35n 0.004 40.45n 0 41n 0 41.1n 0.02 43n 0.02 43.1n 0 79.45n 0 79.55n 0.06 80n 0.06) r=0
vout out 0 1.6
vload out load 0
rload load 0 25
icoil 0 coil dc 48m
vcoil coil 0 0
.tran 0.05n 3.6u 0 0.05n
.control
run
let pwm = v(pwm)
let ihigh = v(ihigh)
.endc
.include ../../benches/measure_ripple.inc
.include ../../benches/measure_dead_time.inc
.end
