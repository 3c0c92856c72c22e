linear amplifier closed-loop bandwidth and output impedance

.include board.sp
.param venv=1.6

* SUPPLY AND BIAS
vdd avdd 0 {vdd}
ibias ib_amp 0 20u

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv} ac 1
rsource envsrc inp 50

* AMPLIFIER IN UNITY GAIN
xamp inp out amp_out pgate ngate ib_amp avdd 0 linear_amplifier
vamp amp_out out 0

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

* OUTPUT IMPEDANCE PROBE
iprobe 0 out dc 0 ac 0

.control
op
let iamp_ma = abs(i(vamp)) * 1000
print iamp_ma

ac dec 40 1k 1g
let gain_db = db(v(out) / v(envsrc))
meas ac gain_lf_db find gain_db at=10k
let target_db = gain_lf_db - 3
meas ac f3db when gain_db=$&target_db fall=1
let bw_mhz = f3db / 1e6
print bw_mhz

alter @venv_src[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 3 9meg 11meg
meas ac zout_ohm find vm(out) at=10meg
print zout_ohm
.endc
.end
