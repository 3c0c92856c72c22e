babtrack comparator hysteresis window and delay
.param islow=400u ifast=450u

* SUPPLY AND BIAS
* Supply and bias rise from zero with uic, because the latch has no unique operating point.
vavdd avdd 0 pwl(0 0 1u {vdd})
icmp ib_cmp 0 pwl(0 0 1u 20u)

* SAMPLER OUTPUT
* The cascode pair of the sampler is about 4.6 Mohm in parallel with 40 fF of
* drain, plus 80 fF of wire on isense in the sampler and the top level.
* A slow triangle at 0.4 uA/ns finds both thresholds, then ramps of 15 uA/ns (the
* inductor ripple divided by 50) cross them for the delay.
isample 0 feed pwl(0 0 1u 0 1.2u {islow} 1.5u {islow} 3.5u {-islow} 5.5u {islow}
+ 5.7u {ifast} 5.76u {-ifast} 5.9u {-ifast} 5.96u {ifast})
vmeter feed isense 0
rsample isense 0 4.6meg
csample isense 0 120f

* COMPARATOR
xdut isense pwm ib_cmp avdd 0 avdd 0 current_comparator

* SWITCHING STAGE INPUTS
* The six devices of the switching stage whose gates pwm drives, as three inverters with
* lumped loads for the rest of their nodes, and the wire to them.
xpsn1 p_start pwm 0 0 sg13_hv_nmos w=16u l=0.45u ng=2
xpsp1 p_start pwm avdd avdd sg13_hv_pmos w=12u l=0.4u ng=2
xnsn1 n_start pwm 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
xnsp1 n_start pwm avdd avdd sg13_hv_pmos w=16u l=0.4u ng=2
xswp sw_low pwm avdd avdd sg13_hv_pmos w=6u l=0.4u ng=1
xswq sw_low pwm 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
cstart_p p_start 0 200f
cstart_n n_start 0 100f
csw_low sw_low 0 20f
xwire_pwm pwm 0 cparasitic c=60f

.save v(pwm) v(avdd) i(vmeter)
.tran 0.05n 6.1u 0 0.1n uic

.control
run
.endc
.include measure_comparator.inc
.end
