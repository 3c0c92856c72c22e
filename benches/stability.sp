linear amplifier loop gain and phase margin

.include board.sp
.param venv=1.6

* SUPPLY AND BIAS
vdd avdd 0 {vdd}
ibias ib_amp 0 20u

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv} ac 0
rsource envsrc inp 50

* AMPLIFIER
xamp inp inn amp_out pgate ngate ib_amp avdd 0 linear_amplifier
vamp amp_out out 0

* LOOP BREAK
* The inductor closes the loop at DC and opens it above a few mHz, and the test
* signal enters inn through the large capacitor.
lbreak out inn 1k
cbreak drive inn 1
vdrive drive 0 dc 0 ac 1

* SAMPLER REPLICA GATE LOAD
xreplica_p replica pgate avdd avdd sg13_hv_pmos w=30u l=0.5u ng=3
xreplica_n replica ngate 0 0 sg13_hv_nmos w=30u l=0.5u ng=3
vreplica replica 0 {venv}

* BOARD
* The switching stage is left out and sw is fed with the load's DC current, so sw
* settles at its own average and the amplifier carries almost no DC current.
xload out pa_load
xinductor sw out board_inductor
isw 0 sw dc {venv/25}
csw sw 0 1u

.control
op
let iamp_ma = abs(i(vamp)) * 1000
print iamp_ma

ac dec 40 1k 1g
let loop_gain = -v(out) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=$&f_unity
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg
.endc
.end
