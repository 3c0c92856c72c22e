.control
set num_threads=1
.endc
.include ROOT/tests/cases/model_load.inc
vsupply top 0 {vdd}
xdivider top mid 0 divider

.control
op
let divider_v = v(mid)
print divider_v
.endc
