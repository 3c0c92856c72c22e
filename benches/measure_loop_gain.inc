* PHASE MARGIN
* The loop is broken at inn and driven there with 1 V ac, so the loop gain is -v(out).
.control
ac dec 40 1k 1g
let loop_gain = -v(out) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_unity when loop_db=0 fall=last
meas ac phase_unity find loop_phase at=$&f_unity
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg
.endc
