.subckt switching_stage pwm sw pvdd pvss

* NON-OVERLAP
* Each side waits until the other power gate has passed a skewed sense inverter, so the dead time follows the real gate edges at every corner.
xpsn1 p_start pwm p_mid pvss sg13_hv_nmos w=16u l=0.45u ng=2
xpsn2 p_mid n_off pvss pvss sg13_hv_nmos w=16u l=0.45u ng=2
xpsp1 p_start pwm pvdd pvdd sg13_hv_pmos w=12u l=0.4u ng=2
xpsp2 p_start n_off pvdd pvdd sg13_hv_pmos w=12u l=0.4u ng=2
xnsn1 n_start pwm pvss pvss sg13_hv_nmos w=4u l=0.45u ng=1
xnsn2 n_start p_on pvss pvss sg13_hv_nmos w=4u l=0.45u ng=1
xnsp1 n_mid pwm pvdd pvdd sg13_hv_pmos w=16u l=0.4u ng=2
xnsp2 n_start p_on n_mid pvdd sg13_hv_pmos w=16u l=0.4u ng=2
xnoffp n_off ngate pvdd pvdd sg13_hv_pmos w=1u l=0.8u ng=1 $ weak, trips near the NMOS threshold
xnoffn n_off ngate pvss pvss sg13_hv_nmos w=4u l=0.45u ng=1
xponp p_on pgate pvdd pvdd sg13_hv_pmos w=20u l=0.4u ng=2
xponn p_on pgate pvss pvss sg13_hv_nmos w=0.6u l=2u ng=1 $ weak, trips near the PMOS threshold

* PMOS DRIVER
xpd1n p_buf p_start pvss pvss sg13_hv_nmos w=40u l=0.45u ng=4
xpd1p p_buf p_start pvdd pvdd sg13_hv_pmos w=100u l=0.4u ng=10
xpd2n pgate p_buf pvss pvss sg13_hv_nmos w=30u l=0.45u ng=3 $ turn-on, sets the sw rise with the Miller capacitor
xpd2p pgate p_buf pvdd pvdd sg13_hv_pmos w=60u l=0.4u ng=6 $ turn-off hold
xpfs p_fast p_buf pvdd pvdd sg13_hv_pmos w=300u l=0.4u ng=30
xpfn p_fast pvdd pgate pvss sg13_hv_nmos w=600u l=0.45u ng=60 $ fast pull-up, stops about 1.6 V below pvdd
xphs p_help p_buf pvdd pvdd sg13_hv_pmos w=400u l=0.4u ng=40
xphd pgate pgate p_help pvdd sg13_hv_pmos w=500u l=0.4u ng=50 $ 1/16 replica, pull-up fades to 6 mA at 100 mA load

* Slow the sw edges through a Miller capacitor. The replica pull-up keeps the gate fast below the plateau, and the plateau current it leaves scales with the inductor current.
xcmil sw pgate cap_cmim w=30u l=30u m=4 $ 5.4 pF

* SW SENSE
* Once pwm is low and sw has fallen below about 0.6 V, the PMOS carries less than the coil
* current, so the NMOS is turned on at once and pgate is clamped to pvdd against the kick
* of the Miller capacitor. Waiting for the gate sense left the NMOS body conducting for 5 ns
* at ss_hot. The gate sense stays as the slow path for a coil current that does not pull
* sw down.
xswp sw_low pwm pvdd pvdd sg13_hv_pmos w=6u l=0.4u ng=1 $ ratioed against xswn
xswn sw_low sw pvss pvss sg13_hv_nmos w=24u l=0.45u ng=2
xswq sw_low pwm pvss pvss sg13_hv_nmos w=4u l=0.45u ng=1
xfan n_fast sw_low pvss pvss sg13_hv_nmos w=6u l=0.45u ng=1
xfap n_fast sw_low pvdd pvdd sg13_hv_pmos w=12u l=0.4u ng=1

* NMOS DRIVER
xnd1n n_buf n_start pvss pvss sg13_hv_nmos w=25u l=0.45u ng=3
xnd1s n_buf sw_low pvss pvss sg13_hv_nmos w=25u l=0.45u ng=3
xnd1p n_hold n_start pvdd pvdd sg13_hv_pmos w=120u l=0.4u ng=12
xnd1q n_buf sw_low n_hold pvdd sg13_hv_pmos w=120u l=0.4u ng=12
xnd2n ngate n_buf pvss pvss sg13_hv_nmos w=100u l=0.45u ng=10 $ fast turn-off
xnd2p ngate n_buf pvdd pvdd sg13_hv_pmos w=6u l=0.4u ng=1 $ slow turn-on from the gate sense
xnd3p ngate n_fast pvdd pvdd sg13_hv_pmos w=20u l=0.4u ng=2 $ fast turn-on from the sw sense
xpcl pgate n_fast pvdd pvdd sg13_hv_pmos w=200u l=0.4u ng=20 $ pgate clamp
* The slow path turns the NMOS on from the gate sense while sw is still high, where
* little or no coil current pulls it down (a light load, or pwm forced low by standby).
* The falling sw edge then kicks the PMOS gate 0.4 V low through the Miller capacitor,
* and 3 to 21 mA ran through both switches. The same clamp now holds pgate while n_buf
* turns the NMOS on by either path.
xpcl2 pgate n_buf pvdd pvdd sg13_hv_pmos w=200u l=0.4u ng=20

* POWER SWITCHES
xpsw sw pgate pvdd pvdd sg13_hv_pmos w=8000u l=0.4u ng=800 $ 0.92 ohm at ss_hot
xnsw sw ngate pvss pvss sg13_hv_nmos w=2400u l=0.45u ng=240 $ 0.81 ohm at ss_hot

* DECOUPLING
* Beside the switches, so that the coil current's commutation and the gate charge close
* on chip. Behind two bond wires a pin, pvss bounced 237 mV pp at tt with no capacitor,
* 118 mV with 300 pF and 59 mV with 1 nF. Copies with m, because one device of many
* fingers carries about 35 ohm of gate resistance in the kit's model.
xdecap pvss pvdd pvss pvss sg13_hv_nmos w=10u l=10u ng=1 m=680 $ 300 pF, 68000 um2 of gate

.ends switching_stage
