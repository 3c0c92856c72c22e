.subckt switching_stage pwm sw pvdd gnd

* NON-OVERLAP
* Each side waits until the other power gate has passed a skewed sense inverter, so the dead time follows the real gate edges at every corner.
xpsn1 p_start pwm p_mid gnd sg13_hv_nmos w=16u l=0.45u ng=2
xpsn2 p_mid n_off gnd gnd sg13_hv_nmos w=16u l=0.45u ng=2
xpsp1 p_start pwm pvdd pvdd sg13_hv_pmos w=12u l=0.4u ng=2
xpsp2 p_start n_off pvdd pvdd sg13_hv_pmos w=12u l=0.4u ng=2
xnsn1 n_start pwm gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xnsn2 n_start p_on gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xnsp1 n_mid pwm pvdd pvdd sg13_hv_pmos w=16u l=0.4u ng=2
xnsp2 n_start p_on n_mid pvdd sg13_hv_pmos w=16u l=0.4u ng=2
xnoffp n_off ngate pvdd pvdd sg13_hv_pmos w=1u l=0.8u ng=1 $ weak, trips near the NMOS threshold
xnoffn n_off ngate gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1
xponp p_on pgate pvdd pvdd sg13_hv_pmos w=20u l=0.4u ng=2
xponn p_on pgate gnd gnd sg13_hv_nmos w=0.6u l=2u ng=1 $ weak, trips near the PMOS threshold

* PMOS DRIVER
xpd1n p_buf p_start gnd gnd sg13_hv_nmos w=40u l=0.45u ng=4
xpd1p p_buf p_start pvdd pvdd sg13_hv_pmos w=100u l=0.4u ng=10
xpd2n pgate p_buf gnd gnd sg13_hv_nmos w=30u l=0.45u ng=3 $ turn-on, sets the sw rise with the Miller capacitor
xpd2p pgate p_buf pvdd pvdd sg13_hv_pmos w=60u l=0.4u ng=6 $ turn-off hold
xpfs p_fast p_buf pvdd pvdd sg13_hv_pmos w=300u l=0.4u ng=30
xpfn p_fast pvdd pgate gnd sg13_hv_nmos w=600u l=0.45u ng=60 $ fast pull-up, stops about 1.6 V below pvdd
xphs p_help p_buf pvdd pvdd sg13_hv_pmos w=400u l=0.4u ng=40
xphd pgate pgate p_help pvdd sg13_hv_pmos w=500u l=0.4u ng=50 $ 1/16 replica, pull-up fades to 6 mA at 100 mA load

* Slow the sw edges through a Miller capacitor. The replica pull-up keeps the gate fast below the plateau, and the plateau current it leaves scales with the inductor current.
xcmil sw pgate cap_cmim w=60u l=60u

* NMOS DRIVER
xnd1n n_buf n_start gnd gnd sg13_hv_nmos w=25u l=0.45u ng=3
xnd1p n_buf n_start pvdd pvdd sg13_hv_pmos w=60u l=0.4u ng=6
xnd2n ngate n_buf gnd gnd sg13_hv_nmos w=100u l=0.45u ng=10 $ fast turn-off
xnd2p ngate n_buf pvdd pvdd sg13_hv_pmos w=6u l=0.4u ng=1 $ slow turn-on adds falling-edge dead time

* POWER SWITCHES
xpsw sw pgate pvdd pvdd sg13_hv_pmos w=8000u l=0.4u ng=800 $ 0.92 ohm at ss_hot
xnsw sw ngate gnd gnd sg13_hv_nmos w=2400u l=0.45u ng=240 $ 0.81 ohm at ss_hot

* WIRE LOADS
xcwp pgate gnd cparasitic c=200f
xcwn ngate gnd cparasitic c=100f
xcws sw gnd cparasitic c=300f
.ends switching_stage
