sampler ratio measure on currents with a known answer
* 30 mA sourced and 0.63 mA out of isense: 5% high
vsupply supply 0 1.6
vamp supply out 0
rout out 0 53.333333
isense sense 0 dc 0.63m
vsense sense 0 0
.tran 10n 2.6u
.control
run
.endc
.include ../../benches/measure_ratio.inc
.end
