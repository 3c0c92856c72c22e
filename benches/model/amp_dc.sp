.control
set num_threads=1
.endc
.include ROOT/benches/board.sp
.param venv=1.6
.param rload=25 iout=0

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv}
rsource envsrc inp 50

* AMPLIFIER IN UNITY GAIN
xamp inp out amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
.include ROOT/benches/ac_fixture.inc

* FEED FOLLOWER AND OUTPUT CURRENT
* The fixture feeds sw with the load current at 1.6 V. The follower adds the
* change with the envelope, so the amplifier stays near zero current in the
* envelope sweep.
bfollow 0 sw i = (v(envsrc) - {venv}) / {rload}
idraw out 0 dc 0

.control
set wr_singlescale
set wr_vecnames

* STATIC TRANSFER
dc venv_src 0.6 2.6 0.05
wrdata amp_dc_transfer.dat v(envsrc) v(out) i(vamp)

* OUTPUT CURRENT
* Far enough both ways for out to leave its zero-current value by 100 mV at
* every corner. The sink limit lies near 0.7 A at tt and 1.0 A at ff_cold. The
* source side stops at 1.2 A: at ss_cold out has collapsed below ground there,
* and the sweep stopped converging at 1.215 A.
dc idraw -1.5 1.2 5m
wrdata amp_dc_load.dat i(vamp) v(out)
.endc
