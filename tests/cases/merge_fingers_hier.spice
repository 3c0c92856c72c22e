* Test input for scripts/merge_fingers.tcl, in the form of Magic's hierarchical
* extraction: a four-finger PMOS cell used twice in parallel (xa, xb), a
* three-finger NMOS whose schematic has three instances (xr), a dummy (xd).
.subckt pmos_4f G B sub D2 D0 a_900_n1000# S3 S1
X0 D2 G S1 B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
X1 a_900_n1000# G S3 B sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u
X2 S1 G D0 B sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u
X3 S3 G D2 B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u
C0 D0 S1 0.5f
C1 B G 12f
C2 G sub 0.25f
.ends
.subckt nmos_3f G B D0 S1 D2 S3
X0 D0 G S1 B sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X1 D2 G S1 B sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u
X2 D2 G S3 B sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.5u
.ends
.subckt pmos_dummy G B sub D S
X0 D G S B sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u
.ends
.subckt pair vdd vss out bias
Xxa bias vdd vss out out out vdd vdd pmos_4f
Xxb bias vdd vss out out out vdd vdd pmos_4f
Xxr bias vss out vss out vss nmos_3f
Xxd vdd vdd vss vdd vdd pmos_dummy
C0 out vss 2f
C1 bias vss 1.5f
.ends
