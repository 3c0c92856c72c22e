linear amplifier closed-loop bandwidth and output impedance

.include board.sp
.param venv=1.6
.param rload=25 iout=0

* ENVELOPE SOURCE
venv_src envsrc 0 dc {venv} ac 1
rsource envsrc inp 50

* AMPLIFIER IN UNITY GAIN
xamp inp out amp_out pgate ngate ib_amp avdd 0 avdd 0 linear_amplifier
.include ac_fixture.inc

* OUTPUT IMPEDANCE PROBE
iprobe 0 out dc 0 ac 0

.include measure_bandwidth.inc
.end
