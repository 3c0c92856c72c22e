* Test schematic for scripts/merge_fingers.tcl: the cell of merge_fingers_parts.spice
.subckt half out in vss
xp out in vss vss sg13_hv_nmos w=40u l=0.5u ng=4
.ends
