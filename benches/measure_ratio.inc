* SAMPLER RATIO
* isense carries -i_out/50, so a perfect sampler gives zero. The mean is taken from 0.4
* to 0.9 us, where both currents are still (see the fixture).
.control
meas tran iout_a avg i(vamp) from=0.4u to=0.9u
meas tran isense_a avg i(vsense) from=0.4u to=0.9u
let ratio_error_pct = (-50 * isense_a / iout_a - 1) * 100
print ratio_error_pct
.endc
