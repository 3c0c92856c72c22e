* Test schematic for scripts/merge_fingers.tcl: the cell of merge_fingers_floating.spice
.subckt tiny out bias vss
xn out bias vss vss sg13_hv_nmos w=10u l=0.5u ng=1
.ends
