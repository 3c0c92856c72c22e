babtrack quiescent current, no load and no inductor
.param venv=1.6

* SUPPLIES
* The switching stage has its own rail, so avdd carries only amplifier, sampler, comparator and bias cell.
* There is no coil to hold out, so out starts from zero, and the amplifier brings it to
* the envelope in about 0.2 us. The avdd current is still to six digits from 0.4 us (tt).
vavdd avdd 0 pwl(0 0 20n {vdd})
vpvdd pvdd 0 pwl(0 0 20n {vdd})
ven en_src 0 pwl(0 0 20n {vdd})
ren en_src en 1k

* MODULATOR
venv_src envsrc 0 dc {venv}
renv envsrc env 50
xdut env en out sw avdd pvdd 0 0 babtrack
.include ../circuits/babtrack.spice

.save v(out) v(envsrc) v(avdd) v(xdut.pwm) i(vavdd) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 0.2n 1.5u 0 1n uic

.control
run

* IDLE CURRENT
meas tran iavdd_a avg i(vavdd) from=0.5u to=1.5u
let iq_ma = -iavdd_a * 1000
print iq_ma

* PWM AT A RAIL
meas tran pwm_v find v(xdut.pwm) at=1.5u
meas tran rail_v find v(avdd) at=1.5u
let pwm_rail_pct = 100 * (0.5 - abs(pwm_v / rail_v - 0.5))
print pwm_rail_pct
.endc
.include measure_guards.inc
.end
