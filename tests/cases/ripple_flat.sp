ripple measures on a switching node that never moves
* sw held low, so no edge is found
vavdd avdd 0 3.3
vsw sw 0 dc 0
vout out 0 pwl(0 1.58 40n 1.62 80n 1.58) r=0
vload out load 0
rload load 0 25
icoil 0 coil dc 48m
vcoil coil 0 0
.tran 0.5n 3.6u 0 0.5n
.control
run
.endc
.include ../../benches/measure_ripple.inc
.end
