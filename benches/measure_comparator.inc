* THRESHOLDS
* pwm rises once the sampler current falls below the low threshold, and falls
* once it rises above the high one. The slow ramps are 0.4 uA/ns, so a 4 ns
* delay reads 1.6 uA beyond the threshold.
.control
let half = v(avdd)[length(v(avdd)) - 1] / 2
meas tran slow_rise when v(pwm)=$&half rise=1 from=1.5u to=3.5u
meas tran slow_fall when v(pwm)=$&half fall=1 from=3.5u to=5.5u
meas tran trip_low find i(vmeter) at=slow_rise
meas tran trip_high find i(vmeter) at=slow_fall
let trip_low_ua = trip_low * 1e6
let trip_high_ua = trip_high * 1e6
let hyst_half_ua = (trip_high_ua - trip_low_ua) / 2
let hyst_center_ua = (trip_high_ua + trip_low_ua) / 2

* DELAY
* From the fast ramp crossing each threshold to pwm at half the supply
meas tran cross_low when i(vmeter)=trip_low fall=1 from=5.7u to=5.9u
meas tran fast_rise when v(pwm)=$&half rise=1 from=5.7u to=5.9u
meas tran cross_high when i(vmeter)=trip_high rise=1 from=5.9u to=6.1u
meas tran fast_fall when v(pwm)=$&half fall=1 from=5.9u to=6.1u
let delay_rise_ns = (fast_rise - cross_low) * 1e9
let delay_fall_ns = (fast_fall - cross_high) * 1e9
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let delay_ns = delay_fall_ns
end

print trip_low_ua trip_high_ua hyst_half_ua hyst_center_ua
print delay_rise_ns delay_fall_ns delay_ns
.endc
