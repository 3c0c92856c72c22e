linear amplifier loop gain and phase margin

.include board.sp
.param venv=1.6
.param rload=25 iout=0

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv} ac 0
rsource envsrc inp 50

* AMPLIFIER
xamp inp inn amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
.include ac_fixture.inc

* LOOP BREAK
* The inductor closes the loop at DC and opens it above a few mHz, and the test
* signal enters inn through the large capacitor.
lbreak out inn 1k
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1

.include measure_loop_gain.inc

.control
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat loop_db loop_phase
.endc
.end
