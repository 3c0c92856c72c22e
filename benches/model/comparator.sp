.param islow=400u ifast=450u

* SUPPLY
* Supply and bias rise from zero with uic, because the latch has no unique operating point.
vavdd avdd 0 pwl(0 0 1u {vdd})

* BIAS CELL
* The other two outputs feed diodes of the size that takes them in the
* amplifier and the sampler.
xbias avdd en_b ib_amp ib_smp ib_cmp avdd 0 bias_cell
xload_amp ib_amp ib_amp avdd avdd sg13_hv_pmos w=8u l=1u ng=1
xload_smp ib_smp ib_smp avdd avdd sg13_hv_pmos w=40u l=2u ng=4
xwire_bias1 ib_amp 0 cparasitic c=30f
xwire_bias2 ib_smp 0 cparasitic c=30f
xwire_bias3 ib_cmp 0 cparasitic c=30f

* SAMPLER OUTPUT
* The sampler's output and the ramps are those of benches/comparator.sp.
isample 0 feed pwl(0 0 1u 0 1.2u {islow} 1.5u {islow} 3.5u {-islow} 5.5u {islow}
+ 5.7u {ifast} 5.76u {-ifast} 5.9u {-ifast} 5.96u {ifast})
vmeter feed isense 0
rsample isense 0 4.6meg
csample isense 0 120f

* COMPARATOR
xdut isense pwm ib_cmp avdd en_b avdd 0 current_comparator

* SWITCHING STAGE INPUTS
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
* The step is capped at 2 ns, not 0.1 ns as in the bench, which runs eleven times
* faster and moves the delay by 0.03 ns and the thresholds by 0.02 uA at tt.
.tran 0.05n 6.1u 0 2n uic

.control
set num_threads=1
run
.endc
.include ROOT/benches/measure_comparator.inc
