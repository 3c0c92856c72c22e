.control
set num_threads=1
.endc
vsupply top 0 {vdd}
xdivider top mid 0 divider

.control
op
let divider_v = v(mid)
print divider_v
let lost_v = v(nowhere) * 2
.endc
