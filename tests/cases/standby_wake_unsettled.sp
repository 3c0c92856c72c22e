wake-up and sleep measures on an output that never settles
* out stays 100 mV below the envelope while en is high, and 200 mV above ground after
* en falls.
.csparam awake=1
.csparam tread=4e-6
vavdd avdd 0 3.3
ven en 0 pwl(0 0 1u 0 1.001u 3.3 3u 3.3 3.001u 0)
venv envsrc 0 2.4
vout out 0 pwl(0 0 1.05u 0 1.3u 2.3 3.05u 2.3 3.2u 0.2 4u 0.2)
vsw sw 0 pwl(0 0 1.4u 0 1.41u 1.6 1.6u 1.6 1.61u 0 2.1u 0 2.11u -0.5 2.3u -0.5 2.31u 0
+ 3.2u 0 3.21u 1.6 3.4u 1.6 3.41u 0 4u 0)
vhigh ihigh 0 pwl(0 0 1.45u 0 1.5u 0.4m 1.55u 0 2.15u 0 2.2u 2m 2.25u 0 3.25u 0 3.3u 0.7m 3.35u 0 4u 0)
vlow ilow 0 pwl(0 0 1.45u 0 1.5u 0.5m 1.55u 0 2.15u 0 2.2u 3m 2.25u 0 3.25u 0 3.3u 0.9m 3.35u 0 4u 0)
.tran 1n 4u 0 1n
.control
run
let ihigh = v(ihigh)
let ilow = v(ilow)
.endc
.include ../../benches/measure_standby.inc
.end
