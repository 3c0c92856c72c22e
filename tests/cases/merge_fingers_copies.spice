* Test input for scripts/merge_fingers.tcl: copies of one schematic instance
* drawn as instances of their own, NAME_K: a transistor in three copies (the
* second turned round) and a MIM in two.
.subckt nmos_cap G B D S
X0 D G S B sg13_hv_nmos ad=3.4p pd=20.68u as=1.7p ps=10.34u w=10u l=10u
.ends
.subckt nmos_flip G B D S
X0 S G D B sg13_hv_nmos ad=1.7p pd=10.34u as=3.4p ps=20.68u w=10u l=10u
.ends
.subckt mim sub C1 C2
X0 C1 C2 cap_cmim l=30u w=30u
C0 C1 sub 4f
.ends
.subckt bank vdd vss out
Xxd_1 vdd vss out vss nmos_cap
Xxd_2 vdd vss out vss nmos_flip
Xxd_3 vdd vss out vss nmos_cap
Xxc_1 vss vdd vss mim
Xxc_2 vss vdd vss mim
.ends
