* Test input for scripts/merge_fingers.tcl: one schematic instance drawn in two
* parts of two fingers each, xp_1 and xp_2, as the halves of a common-centroid pair,
* and a dummy resistor with both ends and its body on vss.
.subckt nmos_2f G B D0 S1 D2
X0 D0 G S1 B sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
X1 D2 G S1 B sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.5u
.ends
.subckt rdummy B R1 R2
X0 R1 R2 B rppd l=1u w=1u
.ends
.subckt half out in vss
Xxp_1 in vss out vss out nmos_2f
Xxp_2 in vss out vss out nmos_2f
Xdummy_r1 vss vss vss rdummy
.ends
