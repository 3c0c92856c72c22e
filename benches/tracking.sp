babtrack tracking of a 2 MHz sine envelope
.param vstart=1.6
.include whole_circuit.inc
.include board.sp
.include ../circuits/babtrack.spice

* ENVELOPE
* 1.6 V during start-up, then the sine from 0.5 us
venv_src envsrc 0 dc 1.6 sin(1.6 0.8 2meg 0.5u)

.save v(out) v(envsrc) v(avdd) v(pvdd) i(vload) i(vavdd) i(vpvdd) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 2.1u 0 0.5n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata tracking.dat v(out) v(envsrc)
.endc
.include measure_guards.inc
.include measure_efficiency.inc
.end
