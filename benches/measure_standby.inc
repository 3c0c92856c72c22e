* STANDBY FIGURES
* Needs the deck's vectors awake and tread, isupply (avdd and pvdd current into the IP),
* ihigh and ilow (channel currents of the two switches), and v(en), v(out), v(envsrc),
* v(sw) and v(avdd). With awake = 0 en never rises, and the supply current is read as
* two 100 ns averages, at tread and 1 us before.
.control
let half = v(avdd)[length(v(avdd)) - 1] / 2

* STANDBY CURRENT
if awake = 0
  let first_from = tread - 1.1e-6
  let first_to = tread - 1e-6
  let second_from = tread - 0.1e-6
  meas tran first_a avg isupply from=$&first_from to=$&first_to
  meas tran second_a avg isupply from=$&second_from to=$&tread
  let standby_ua = second_a * 1e6
  let standby_drift_pct = 100 * abs(second_a - first_a) / second_a
  print standby_ua
  print standby_drift_pct
end

* WAKE-UP
if awake > 0
  meas tran en_rise when v(en)=$&half rise=1
  meas tran en_fall when v(en)=$&half fall=1 from=en_rise
  let error = abs(v(out) - v(envsrc))
  meas tran error_end find error at=en_fall
  meas tran settled when error=0.032 fall=last from=en_rise to=en_fall
  if error_end < 0.032
    let wake_time_us = (settled - en_rise) * 1e6
    print wake_time_us
  end
  let above = v(out) - v(envsrc)
  meas tran above_v max above from=en_rise to=en_fall
  let wake_overshoot_mv = (above_v + abs(above_v)) / 2 * 1000
  print wake_overshoot_mv
end

* SLEEP
if awake > 0
  let out_end = v(out)[length(v(out)) - 1]
  meas tran slept when v(out)=0.05 fall=last from=en_fall
  if out_end < 0.05
    let sleep_time_us = (slept - en_fall) * 1e6
    print sleep_time_us
  end
  meas tran low_v min v(out) from=en_fall
  let sleep_undershoot_mv = low_v * 1000
  print sleep_undershoot_mv
end

* SHOOT-THROUGH
* As in the ripple bench, a switch counts as carrying current toward ground only
* while sw sits between the rails.
if awake > 0
  let between = (v(sw) gt 0) * (v(sw) lt 2 * half)
  let through = between * ((ihigh lt ilow) * ihigh + (ihigh ge ilow) * ilow)
  meas tran wake_through_a max through from=en_rise to=en_fall
  meas tran sleep_through_a max through from=en_fall
  let wake_through_ma = wake_through_a * 1000
  let sleep_through_ma = sleep_through_a * 1000
  let through_ma = (wake_through_ma gt sleep_through_ma) * wake_through_ma + (wake_through_ma le sleep_through_ma) * sleep_through_ma
  print wake_through_ma
  print sleep_through_ma
  print through_ma
end
.endc
