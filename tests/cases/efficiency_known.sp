efficiency measure on supplies and a load with a known answer
* 363 mW from the supplies, 108.9 mW into the load
vavdd avdd 0 3.3
ravdd avdd 0 33
vpvdd pvdd 0 3.3
rpvdd pvdd 0 330
vout out 0 1.65
vload out load 0
rload load 0 25
.tran 10n 4.1u
.control
run
.endc
.include ../../benches/measure_efficiency.inc
.end
