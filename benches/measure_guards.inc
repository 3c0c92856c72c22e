* START-UP GUARDS
* Bias current and tracking error once the 1 us supply ramp is over.
.control
meas tran ibias_a find @n.xdut.xbias.xoa.nsg13_hv_nmos[ids] at=1.5u
let ibias_ua = abs(ibias_a) * 1e6
let settle = abs(v(out) - v(envsrc))
meas tran settle_v find settle at=1.5u
let settle_mv = settle_v * 1000
print ibias_ua
print settle_mv
.endc
