babtrack ripple and current split at a steady envelope
.param venv=1.6
.include whole_circuit.inc
.include board.sp
.include ../circuits/babtrack.spice

* ENVELOPE
venv_src envsrc 0 dc {venv}

.save v(out) v(envsrc) v(sw) v(avdd) i(vload) i(vcoil) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 4.2u 0 0.5n uic

.control
run
.endc
.include measure_guards.inc
.include measure_ripple.inc
.end
