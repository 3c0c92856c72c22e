ripple measures on signals with a known answer
* 12.5 MHz switching, 40 mV pp triangle on 1.6 V, 64 mA load, 48 mA coil
vavdd avdd 0 3.3
vsw sw 0 pulse(0 3.3 0 2n 2n 38n 80n)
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
