* Test input for scripts/merge_fingers.tcl: nets that only capacitors reach. f1
* touches out, vss and bias; g1 and g2 form a chain from out to vss.
.subckt nmos_1f G B D S
X0 D G S B sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.5u
.ends
.subckt tiny out bias vss
Xxn bias vss out vss nmos_1f
C0 f1 out 2f
C1 f1 vss 2f
C2 f1 bias 1f
C3 g1 g2 1f
C4 g2 vss 1f
C5 g1 out 1f
.ends
