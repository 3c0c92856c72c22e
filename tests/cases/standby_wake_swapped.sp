wake-up and sleep measures with the larger excursions last
* As standby_wake_known.sp with the excursions in the other order. out overshoots by
* 25 mV at 1.3 us and by 100 mV at 2.5 us, so it is back in the band for good at
* 2.568 us, and dips to -100 mV at 3.2 us and to -200 mV at 3.7 us. The switches carry
* 0.7 mA at once at 1.5 us and 0.4 mA at 3.3 us.
.csparam awake=1
.csparam tread=4e-6
vavdd avdd 0 3.3
ven en 0 pwl(0 0 1u 0 1.001u 3.3 3u 3.3 3.001u 0)
venv envsrc 0 2.4
vout out 0 pwl(0 0 1.05u 0 1.3u 2.425 1.4u 2.4 1.7u 2.4 1.8u 2.36 1.9u 2.4 2.4u 2.4 2.5u 2.5 2.6u 2.4
+ 3.05u 2.4 3.2u -0.1 3.4u 0.1 3.6u 0 3.7u -0.2 3.8u 0 4u 0)
vsw sw 0 pwl(0 0 1.4u 0 1.41u 1.6 1.6u 1.6 1.61u 0 2.1u 0 2.11u -0.5 2.3u -0.5 2.31u 0
+ 3.2u 0 3.21u 1.6 3.4u 1.6 3.41u 0 4u 0)
vhigh ihigh 0 pwl(0 0 1.45u 0 1.5u 0.7m 1.55u 0 2.15u 0 2.2u 2m 2.25u 0 3.25u 0 3.3u 0.4m 3.35u 0 4u 0)
vlow ilow 0 pwl(0 0 1.45u 0 1.5u 0.9m 1.55u 0 2.15u 0 2.2u 3m 2.25u 0 3.25u 0 3.3u 0.5m 3.35u 0 4u 0)
.tran 1n 4u 0 1n
.control
run
let ihigh = v(ihigh)
let ilow = v(ilow)
.endc
.include ../../benches/measure_standby.inc
.end
