* SAMPLER RATIO
* isense carries -i_out/50, so a perfect sampler gives zero.
.control
meas tran iout_a avg i(vamp) from=3.5u to=4u
meas tran isense_a avg i(vsense) from=3.5u to=4u
let ratio_error_pct = (-50 * isense_a / iout_a - 1) * 100
print ratio_error_pct
.endc
