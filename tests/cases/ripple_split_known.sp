ripple terms on a signal with a known answer
* 12.5 MHz at half duty. out is 10 mV above 1.6 V while sw is high and 10 mV below it while
* sw is low, with a spike of 15 mV more for 2 ns at each rising edge of sw.
vavdd avdd 0 3.3
vsw sw 0 pwl(0 0 0.1n 3.3 40n 3.3 40.1n 0 80n 0) r=0
vout out 0 pwl(0 1.61 0.1n 1.625 2.1n 1.625 2.2n 1.61 40n 1.61 40.1n 1.59 80n 1.59) r=0
vload out load 0
rload load 0 25
icoil 0 coil dc 48m
vcoil coil 0 0
.tran 0.05n 3.6u 0 0.05n
.control
run
.endc
.include ../../benches/measure_ripple.inc
.end
