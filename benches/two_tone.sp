babtrack two-tone envelope at 0.9 and 1.1 MHz
.param vstart=1.6
.include whole_circuit.inc
.include board.sp
.include ../circuits/babtrack.spice

* ENVELOPE
* 1.6 V during start-up, then both tones from zero phase at 1.5 us. Over the
* record from 2.5 to 12.5 us they make 9 and 11 periods.
vtone_high envsrc tone_low dc 0 sin(0 0.35 1.1meg 1.5u)
vtone_low tone_low 0 dc 1.6 sin(1.6 0.35 0.9meg 1.5u)

.save v(out) v(envsrc) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 12.5u 0 0.5n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata two_tone.dat v(out) v(envsrc)
.endc
.include measure_guards.inc
.end
