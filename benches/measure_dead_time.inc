* DEAD TIME
* Needs first_edge, last_edge, periods and half from the switching figures, and the bench's own
* vectors pwm, ihigh and ilow (the channel currents of the two switches). The kit reports
* a channel current without its direction, so a switch counts as carrying current toward
* ground only while sw sits between the rails.
.control
let body = v(sw) lt -0.4
let body_fall = body * (pwm lt half)
let body_rise = body * (pwm ge half)
meas tran fall_body_s integ body_fall from=first_edge to=last_edge
meas tran rise_body_s integ body_rise from=first_edge to=last_edge
let fall_body_ns = fall_body_s / periods * 1e9
let rise_body_ns = rise_body_s / periods * 1e9
let body_ns = fall_body_ns + rise_body_ns

let between = (v(sw) gt 0) * (v(sw) lt 2 * half)
let through = between * ((ihigh lt ilow) * ihigh + (ihigh ge ilow) * ilow)
meas tran through_a max through from=first_edge to=last_edge
let through_ma = through_a * 1000
print body_ns
print fall_body_ns
print rise_body_ns
print through_ma
.endc
