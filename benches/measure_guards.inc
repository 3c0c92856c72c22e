* START-UP GUARDS
* Bias current and abs(out - env) at 0.5 us, once the loop repeats itself. The bias
* cell starts from zero. Where out starts on the envelope, the coil's current drifts
* off the load's within tens of ns unless the loop takes over, and out with it.
.control
meas tran ibias_a find @n.xdut.xbias.xoa.nsg13_hv_nmos[ids] at=0.5u
let ibias_ua = abs(ibias_a) * 1e6
let settle = abs(v(out) - v(envsrc))
meas tran settle_v find settle at=0.5u
let settle_mv = settle_v * 1000
print ibias_ua
print settle_mv
.endc
