.subckt current_sampler pgate ngate out isense ib_smp kelvin_p kelvin_n avdd vss

* BIAS
xbp0 ib_smp ib_smp avdd avdd sg13_hv_pmos w=40u l=2u ng=4 $ takes the 20 uA reference
xbp1 vbn ib_smp avdd avdd sg13_hv_pmos w=40u l=2u ng=4
xbn1 vbn vbn vss vss sg13_hv_nmos w=10u l=2u ng=1
xbp2 vcn ib_smp avdd avdd sg13_hv_pmos w=20u l=2u ng=2 $ 10 uA
xbn2 vcn vcn vss vss sg13_hv_nmos w=1u l=4u ng=1 $ NMOS cascode gate near 1.5 V
xbn3 vcp vbn vss vss sg13_hv_nmos w=5u l=2u ng=1 $ 10 uA
xbp3 vcp vcp avdd avdd sg13_hv_pmos w=2u l=2.4u ng=1 $ PMOS cascode gate near avdd - 1.6 V

* PMOS REPLICA
* Three instances of the output pair's 10 um finger, not ng=3, because the kit draws
* the L error once per instance. The sources have a pin of their own, kelvin_p, which
* the level above joins to the output PMOS's source, so that no supply current flows
* in the replica's source lead.
xrepp1 dp pgate kelvin_p avdd sg13_hv_pmos w=10u l=0.5u ng=1 $ 1:50 of the output PMOS
xrepp2 dp pgate kelvin_p avdd sg13_hv_pmos w=10u l=0.5u ng=1
xrepp3 dp pgate kelvin_p avdd sg13_hv_pmos w=10u l=0.5u ng=1

* NMOS FOLD MIRROR
* Each half adds a floor current that keeps its loop's gm up near zero replica
* current. Both floors reach isense as 40 uA and cancel there.
xfloorp dp ib_smp avdd avdd sg13_hv_pmos w=80u l=2u ng=8 $ 40 uA floor
xcn1 dp vcn an1 vss sg13_hv_nmos w=40u l=0.5u ng=4 $ drain hold, keeps an1 near 0.4 V
xmn1a an1 gn vss vss sg13_hv_nmos w=90u l=1.8u ng=9 $ 2 x 162 um2, the largest term at +30 mA
xmn1b an1 gn vss vss sg13_hv_nmos w=90u l=1.8u ng=9
xmn2a an2 gno vss vss sg13_hv_nmos w=90u l=1.8u ng=9
xmn2b an2 gno vss vss sg13_hv_nmos w=90u l=1.8u ng=9
xcn2 isense vcn an2 vss sg13_hv_nmos w=40u l=0.5u ng=4

* PMOS REPLICA DRAIN EQUALISER
* Complementary pairs cover out from 0.8 V to 2.4 V. The NMOS pair's currents come
* back through PMOS mirrors, so its drains never meet the low gn node.
xqp1 qnl1 dp qsp qsp sg13_hv_pmos w=20u l=1u ng=2 $ works for out below 1.9 V
xqp2 gn out qsp qsp sg13_hv_pmos w=20u l=1u ng=2
xqpt qsp ib_smp avdd avdd sg13_hv_pmos w=120u l=2u ng=12 $ 60 uA, speeds the hold's slow tail
xqnl1 qnl1 qnl1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xqnl2 gn qnl1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xqn1 qpl1 dp qsn vss sg13_hv_nmos w=10u l=1u ng=1 $ works for out above 1.2 V
xqn2 qpl2 out qsn vss sg13_hv_nmos w=10u l=1u ng=1
xqnt qsn vbn vss vss sg13_hv_nmos w=30u l=2u ng=3 $ 60 uA
xqpl1 qpl1 qpl1 avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xqpl1m gn qpl1 avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xqpl2 qpl2 qpl2 avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xqpl2m qnl1 qpl2 avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xccn gn zn cap_cmim w=28u l=28u $ 1.2 pF
xrzn zn dp vss rppd w=1u l=1u $ 0.33 kohm, a larger value lowers the feedforward zero

* OUTPUT COPY FILTER
* The copy's gates hang on a resistor from gn, so isense follows the mirror's own pole
* at about 100 MHz and not the hold loop's peaking near 70 MHz. Without the copy's
* gates on gn, the Miller capacitor also takes a larger share of the gate node.
xrfn gn gno vss rppd w=0.5u l=4.6u $ 2.5 kohm with about 0.9 pF of copy gates

* NMOS REPLICA
* Twelve fingers, 1:12.5, to quarter the variance of the replica that sets the
* -30 mA spread. The PMOS fold below is 4:1, so isense still carries 1:50. More
* fingers would load ngate enough to lift the amplifier's output impedance at
* 10 MHz past its row at ss_hot. Sources on kelvin_n, as the PMOS replica's are
* on kelvin_p.
xrepn1 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1 $ 1:12.5 of the output NMOS
xrepn2 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn3 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn4 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn5 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn6 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn7 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn8 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn9 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn10 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn11 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1
xrepn12 dn ngate kelvin_n vss sg13_hv_nmos w=10u l=0.5u ng=1

* PMOS FOLD MIRROR
* The fold is 4:1 and each side keeps the current density of a 1:1 fold at 1:50.
* At 2.4 V out and a 3.0 V supply only 0.6 V is left for the mirror and its
* cascode, and at a higher density the input side falls into triode.
xfloorn dn vbn vss vss sg13_hv_nmos w=80u l=2u ng=8 $ 160 uA floor, 40 uA after the fold
xcp1 dn vcp ap1 ap1 sg13_hv_pmos w=400u l=0.5u ng=40 $ drain hold, keeps ap1 near avdd - 0.4 V
xmp1a ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4 $ 16 x 32 um2, four times the output side
xmp1b ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1c ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1d ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1e ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1f ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1g ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1h ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1i ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1j ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1k ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1l ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1m ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1n ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1o ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp1p ap1 gp avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp2a ap2 gpo avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp2b ap2 gpo avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp2c ap2 gpo avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xmp2d ap2 gpo avdd avdd sg13_hv_pmos w=40u l=0.8u ng=4
xcp2 isense vcp ap2 ap2 sg13_hv_pmos w=100u l=0.5u ng=10 $ a quarter of xcp1, at its current density

* NMOS REPLICA DRAIN EQUALISER
xrn1 rpl dn rsn vss sg13_hv_nmos w=10u l=1u ng=1 $ works for out above 1.2 V
xrn2 gp out rsn vss sg13_hv_nmos w=10u l=1u ng=1
xrnt rsn vbn vss vss sg13_hv_nmos w=30u l=2u ng=3 $ 60 uA
xrpl1 rpl rpl avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xrpl2 gp rpl avdd avdd sg13_hv_pmos w=10u l=0.5u ng=1
xrp1 rnl1 dn rsp rsp sg13_hv_pmos w=20u l=1u ng=2 $ works for out below 1.9 V
xrp2 rnl2 out rsp rsp sg13_hv_pmos w=20u l=1u ng=2
xrpt rsp ib_smp avdd avdd sg13_hv_pmos w=120u l=2u ng=12 $ 60 uA
xrnl1 rnl1 rnl1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xrnl1m gp rnl1 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xrnl2 rnl2 rnl2 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xrnl2m rpl rnl2 vss vss sg13_hv_nmos w=4u l=0.5u ng=1
xccp1 gp zp cap_cmim w=27u l=27u $ 2.2 pF in two halves, the PMOS fold has less gm at the floor
xccp2 gp zp cap_cmim w=27u l=27u $ the kit's MIM is at most 30 um a side
xrzp zp dn vss rppd w=1u l=1u $ 0.33 kohm
xrfp gp gpo vss rppd w=0.5u l=9.6u $ 5 kohm with about 0.4 pF of copy gates

.ends current_sampler
