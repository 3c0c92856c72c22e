.control
set num_threads=1
.endc
vsupply top 0 {vdd}
xdivider top mid 0 divider

.control
op
let other_v = v(mid)
print other_v
.endc
