.subckt bias_cell ib_amp ib_smp ib_cmp avdd gnd

* BETA MULTIPLIER
xmp1 vbn vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1 $ 20 uA per branch
xmp2 vbp vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
xmn1 vbn vbn gnd gnd sg13_hv_nmos w=4u l=2u ng=1
xmn2 vbp vbn ns gnd sg13_hv_nmos w=16u l=2u ng=4 $ 4x mn1
xres ns gnd gnd rppd w=1u l=36.5u b=0 $ 9.2 kohm sets 20 uA at tt

* START-UP
* The pull-up runs from vbp to vbn, so it sees the full supply only while the cell is off and leaks under 100 nA once it runs.
xsp st vbn vbp avdd sg13_hv_pmos w=0.3u l=10u ng=1
xsn2 st vbn gnd gnd sg13_hv_nmos w=2u l=1u ng=1
xsn1 vbp st vbn gnd sg13_hv_nmos w=1u l=1u ng=1 $ injects into mn1 until vbn rises

* OUTPUTS
xoa ib_amp vbn gnd gnd sg13_hv_nmos w=4u l=2u ng=1
xos ib_smp vbn gnd gnd sg13_hv_nmos w=4u l=2u ng=1
xoc ib_cmp vbn gnd gnd sg13_hv_nmos w=4u l=2u ng=1
.ends bias_cell
