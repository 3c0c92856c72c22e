standby current falling between the readings
* 9 uA except for the two readings, 2.1 uA from 2.9 to 3.0 us and 2.0 uA from 3.9 to 4.0 us.
.csparam awake=0
.csparam tread=4e-6
vavdd avdd 0 3.3
visupply isupply 0 pwl(0 9u 2.88u 9u 2.89u 2.1u 3.01u 2.1u 3.02u 9u 3.88u 9u 3.89u 2u 4u 2u)
.tran 1n 4u 0 1n
.control
run
let isupply = v(isupply)
.endc
.include ../../benches/measure_standby.inc
.end
