.subckt divider top mid gnd
rtop top mid 1k
rbottom mid gnd 3k
.ends divider
