sampler ratio measure on currents with a known answer
* 30 mA sunk and 0.57 mA into isense: 5% low
vsupply supply 0 -1.6
vamp supply out 0
rout out 0 53.333333
isense 0 sense dc 0.57m
vsense sense 0 0
.tran 10n 2.6u
.control
run
.endc
.include ../../benches/measure_ratio.inc
.end
