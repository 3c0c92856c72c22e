.subckt bias_cell en en_b ib_amp ib_smp ib_cmp avdd vss

* STANDBY CONTROL
* en comes from the chip's logic. en_b drives every NMOS clamp, and en_on the PMOS
* clamps here.
xenn en_b en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xenp en_b en avdd avdd sg13_hv_pmos w=10u l=0.4u ng=1
xonn en_on en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xonp en_on en_b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1

* BETA MULTIPLIER
xmp1 vbn vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1 $ 20 uA per branch
xmp2 vbp vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1
xmn1 vbn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1
xmn2 vbp vbn ns vss sg13_hv_nmos w=16u l=2u ng=4 $ 4x mn1
xres ns vss vss rppd w=1u l=36.5u b=0 $ 9.2 kohm sets 20 uA at tt

* START-UP
* The pull-up runs from vbp to vbn, so it sees the full supply only while the cell is off and leaks under 100 nA once it runs.
xsp st vbn vbp avdd sg13_hv_pmos w=0.3u l=10u ng=1
xsn2 st vbn vss vss sg13_hv_nmos w=2u l=1u ng=1
xsn1 vbp st sx vss sg13_hv_nmos w=1u l=1u ng=1 $ injects into mn1 until vbn rises
xsx sx en_on vbn vss sg13_hv_nmos w=2u l=0.45u ng=1 $ opens the leg in standby

* STANDBY CLAMPS
* The outputs are held at avdd, so every PMOS mirror that they feed is off.
xsbn vbn en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xsbp vbp en_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsba ib_amp en_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsbs ib_smp en_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
xsbc ib_cmp en_on avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1

* OUTPUTS
xoa ib_amp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1
xos ib_smp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1
xoc ib_cmp vbn vss vss sg13_hv_nmos w=4u l=2u ng=1
.ends bias_cell
