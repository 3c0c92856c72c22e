standby current without the supply current
.csparam awake=0
.csparam tread=4e-6
vavdd avdd 0 3.3
.tran 1n 4u 0 1n
.control
run
.endc
.include ../../benches/measure_standby.inc
.end
