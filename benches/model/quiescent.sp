.control
set num_threads=1
.endc
.include ROOT/circuits/babtrack.spice
.param venv=1.6

* SUPPLIES
* avdd feeds the amplifier, sampler, comparator and bias cell alone, and the
* latch has no unique operating point, so both rails ramp from zero with uic.
vavdd avdd 0 pwl(0 0 1u {vdd})
vpvdd pvdd 0 pwl(0 0 1u {vdd})
ven en_src 0 pwl(0 0 1u {vdd})
ren en_src en 1k

* MODULATOR
* No load and no inductor
venv_src envsrc 0 dc {venv}
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack

.save i(vavdd)
.tran 1n 2u 0 20n uic

.control
run
meas tran avdd_a avg i(vavdd) from=1.5u to=2u
let q_avdd_a = -avdd_a
print q_avdd_a
.endc
