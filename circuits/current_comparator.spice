.subckt current_comparator isense pwm ib_cmp avdd gnd

* BIAS
xbp0 ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=20u l=2u ng=2 $ takes the 20 uA reference
xbp1 vbn ib_cmp avdd avdd sg13_hv_pmos w=20u l=2u ng=2
xbn0 vbn vbn gnd gnd sg13_hv_nmos w=5u l=2u ng=1

* HYSTERESIS
* Ratio 8 rather than 9, because both mirror outputs sit at a larger drain voltage
* than their diodes and run about 10% high.
xhp hp ib_cmp avdd avdd sg13_hv_pmos w=160u l=2u ng=16 $ 180 uA
xhps isense pwm hp hp sg13_hv_pmos w=20u l=0.5u ng=2 $ adds 180 uA while pwm is low
xhn hn vbn gnd gnd sg13_hv_nmos w=40u l=2u ng=4 $ 180 uA
xhns isense pwm hn gnd sg13_hv_nmos w=10u l=0.5u ng=1 $ removes 180 uA while pwm is high

* INPUT INVERTER AND FOLLOWERS
* The inverter slews vx across the gap between the two followers' thresholds, which
* takes most of the delay, so it is sized for speed and carries about 0.2 mA at the trip point.
xin vx isense gnd gnd sg13_hv_nmos w=3u l=0.6u ng=1 $ trip point near 1.45 V
xip vx isense avdd avdd sg13_hv_pmos w=4.5u l=0.5u ng=1
xfn avdd vx isense gnd sg13_hv_nmos w=40u l=0.5u ng=4 $ sources up to 0.8 mA
xfp gnd vx isense isense sg13_hv_pmos w=60u l=0.5u ng=6 $ sinks up to 0.8 mA

* OUTPUT BUFFER
xb1n vy vx gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1
xb1p vy vx avdd avdd sg13_hv_pmos w=5u l=0.4u ng=1
xb2n pwm vy gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2
xb2p pwm vy avdd avdd sg13_hv_pmos w=20u l=0.4u ng=2

.ends current_comparator
