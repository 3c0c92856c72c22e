* SAMPLER RATIO
* isense carries -i_out/50, so a perfect sampler gives zero. The supply and bias ramps end
* at 1 us, and both currents are still by 1.5 us to seven digits (ss_cold, 30 mA either way),
* so the mean is taken from 1.5 to 2 us.
.control
meas tran iout_a avg i(vamp) from=1.5u to=2u
meas tran isense_a avg i(vsense) from=1.5u to=2u
let ratio_error_pct = (-50 * isense_a / iout_a - 1) * 100
print ratio_error_pct
.endc
