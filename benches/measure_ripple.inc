* SWITCHING FIGURES
* Five whole switching periods from 2.5 us, so averages carry no partial ripple.
.control
let half = v(avdd)[length(v(avdd)) - 1] / 2
meas tran first_edge when v(sw)=$&half rise=1 from=2.5u
meas tran sixth_edge when v(sw)=$&half rise=6 from=2.5u
let fsw_mhz = 5 / (sixth_edge - first_edge) / 1e6
meas tran ripple_v pp v(out) from=first_edge to=sixth_edge
let ripple_mvpp = ripple_v * 1000
meas tran coil_a avg i(vcoil) from=first_edge to=sixth_edge
meas tran load_a avg i(vload) from=first_edge to=sixth_edge
let switcher_share_pct = 100 * coil_a / load_a
print fsw_mhz
print ripple_mvpp
print switcher_share_pct
.endc
