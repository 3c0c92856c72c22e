* SWITCHING FIGURES
* Three whole switching periods from the first rising edge after 0.5 us, so averages
* carry no partial ripple. The loop repeats itself from there on, and these windows
* gave the figures of windows from 1.5 us in runs from zero (doc/bench_start.md). The
* ripple run ends at 1.35 us, which holds four periods down to 4.8 MHz, below the
* 5 MHz row.
.control
let half = v(avdd)[length(v(avdd)) - 1] / 2
let periods = 3
meas tran first_edge when v(sw)=$&half rise=1 from=0.5u
meas tran last_edge when v(sw)=$&half rise=4 from=0.5u
let fsw_mhz = periods / (last_edge - first_edge) / 1e6
meas tran ripple_v pp v(out) from=first_edge to=last_edge
let ripple_mvpp = ripple_v * 1000
meas tran coil_a avg i(vcoil) from=first_edge to=last_edge
meas tran load_a avg i(vload) from=first_edge to=last_edge
let switcher_share_pct = 100 * coil_a / load_a
meas tran out_mean avg v(out) from=first_edge to=last_edge
let deviation = v(out) - out_mean
meas tran deviation_rms rms deviation from=first_edge to=last_edge
let ripple_rms_mv = deviation_rms * 1000
print fsw_mhz
print ripple_mvpp
print ripple_rms_mv
print switcher_share_pct
.endc

* RIPPLE TERMS
* The square part is the step in the mean of out between the halves of the period
* with sw high and low. What the peak to peak holds beyond it is charged to the
* edge spikes.
.control
let sw_high = v(sw) gt half
let out_high = v(out) * sw_high
let out_low = v(out) * (1 - sw_high)
meas tran duty avg sw_high from=first_edge to=last_edge
meas tran out_high_avg avg out_high from=first_edge to=last_edge
meas tran out_low_avg avg out_low from=first_edge to=last_edge
let ripple_square_mv = (out_high_avg / duty - out_low_avg / (1 - duty)) * 1000
let ripple_spike_mv = ripple_mvpp - ripple_square_mv
print ripple_square_mv
print ripple_spike_mv
.endc
