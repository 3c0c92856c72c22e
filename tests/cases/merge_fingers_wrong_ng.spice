* Test schematic for scripts/merge_fingers.tcl, garbled: xb has ng=3 but four fingers are drawn
.subckt pair out bias vdd vss
xa out bias vdd vdd sg13_hv_pmos w=40u l=2u ng=4
xb out bias vdd vdd sg13_hv_pmos w=30u l=2u ng=3
xr1 out bias vss vss sg13_hv_nmos w=10u l=0.5u ng=1
xr2 out bias vss vss sg13_hv_nmos w=10u l=0.5u ng=1
xr3 out bias vss vss sg13_hv_nmos w=10u l=0.5u ng=1
.ends
