* Test schematic for scripts/merge_fingers.tcl, garbled: m=4 where three copies are drawn
.subckt bank vdd vss out
xd out vdd vss vss sg13_hv_nmos w=10u l=10u ng=1 m=4
xc vdd vss cap_cmim w=30u l=30u m=2
.ends
