.control
set num_threads=1
.endc
vsupply top 0 {vdd}
xdivider top mid 0 divider

.control
op
echo divider_v = 1.2.5
.endc
