babtrack tracking of the 16-tone high-PAPR envelope
* The envelope's first value, which it holds until it starts
.param vstart=0.9417
.include whole_circuit.inc
.include board.sp
.include ../circuits/babtrack.spice
.include ../tests/cases/papr_envelope.pwl

* ENVELOPE
* One 3.2 us period starts at 0.5 us and repeats, so the delay search has data on both sides.
xenvelope envsrc 0 papr_envelope delay=0.5u

.save v(out) v(envsrc) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 3.85u 0 0.5n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata tracking.dat v(out) v(envsrc)
.endc
.include measure_guards.inc
.end
