.subckt current_comparator isense pwm ib_cmp en en_b avdd vss

* BIAS
xbp0 ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=20u l=2u ng=2 $ takes the 20 uA reference
xbp1 vbn ib_cmp avdd avdd sg13_hv_pmos w=20u l=2u ng=2
xbn0 vbn vbn vss vss sg13_hv_nmos w=5u l=2u ng=1

* HYSTERESIS
* Ratio 8 rather than 9, because both mirror outputs sit at a larger drain voltage
* than their diodes and run about 10% high.
xhp hp ib_cmp avdd avdd sg13_hv_pmos w=160u l=2u ng=16 $ 180 uA
xhps isense pwm hp hp sg13_hv_pmos w=20u l=0.5u ng=2 $ adds 180 uA while pwm is low
xhn hn vbn vss vss sg13_hv_nmos w=40u l=2u ng=4 $ 180 uA
xhns isense pwm hn vss sg13_hv_nmos w=10u l=0.5u ng=1 $ removes 180 uA while pwm is high

* INPUT INVERTER AND FOLLOWERS
* The inverter slews vx across the gap between the two followers' thresholds, which
* takes most of the delay, so it is sized for speed and carries about 0.2 mA at the trip point.
xin vx isense vss vss sg13_hv_nmos w=3u l=0.6u ng=1 $ trip point near 1.45 V
xip vx isense avdd avdd sg13_hv_pmos w=4.5u l=0.5u ng=1
xfn avdd vx isense vss sg13_hv_nmos w=40u l=0.5u ng=4 $ sources up to 0.8 mA
xfp fp_drain vx isense isense sg13_hv_pmos w=60u l=0.5u ng=6 $ sinks up to 0.8 mA
xfpen fp_drain en vss vss sg13_hv_nmos w=20u l=0.45u ng=2 $ opens xfp in standby, under 0.1 V across it in operation

* STANDBY
* isense is held at avdd, so vx is low and pwm low, and the sinking follower, which
* would conduct from the clamp to vss, is opened at its drain.
xsbi isense en avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 $ small, its drain on isense costs 2 ps of delay
xsbv vbn en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 $ hysteresis sinks off, 2 um the narrowest finger the layout straps take

* OUTPUT BUFFER
xb1n vy vx vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xb1p vy vx avdd avdd sg13_hv_pmos w=5u l=0.4u ng=1
xb2n pwm vy vss vss sg13_hv_nmos w=8u l=0.45u ng=2
xb2p pwm vy avdd avdd sg13_hv_pmos w=20u l=0.4u ng=2

.ends current_comparator
