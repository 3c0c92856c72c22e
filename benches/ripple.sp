babtrack ripple and current split at a steady envelope
.param venv=1.6 vstart={venv}
.include whole_circuit.inc
.include board.sp
.include ../circuits/babtrack.spice

* ENVELOPE
venv_src envsrc 0 dc {venv}

.save v(out) v(envsrc) v(sw) v(avdd) v(xdut.pwm) i(vload) i(vcoil) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.save @n.xdut.xsws.xpsw.nsg13_hv_pmos[ids] @n.xdut.xsws.xnsw.nsg13_hv_nmos[ids]
.tran 0.2n 1.35u 0 0.5n uic

.control
run
let ihigh = @n.xdut.xsws.xpsw.nsg13_hv_pmos[ids]
let ilow = @n.xdut.xsws.xnsw.nsg13_hv_nmos[ids]
let pwm = v(xdut.pwm)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(out) v(sw)
.endc
.include measure_guards.inc
.include measure_ripple.inc
.include measure_dead_time.inc
.end
