start-up guards on a stand-in with a known bias current and error
* The stand-in keeps the modulator's instance names, so the probe path is the benches' own.
.subckt bias_stand_in drain
xoa drain gate 0 0 sg13_hv_nmos w=4u l=2u ng=1
vgate gate 0 1.0
.ends
.subckt modulator_stand_in drain
xbias drain bias_stand_in
.ends
vsupply supply 0 2.0
vmeter supply drain 0
xdut drain modulator_stand_in
* out is 30 mV above the envelope from 0.4 to 0.6 us and 100 mV below it elsewhere
venv_src envsrc 0 1.6
vout out 0 pwl(0 1.5 0.4u 1.5 0.401u 1.63 0.6u 1.63 0.601u 1.5 2u 1.5)
.save v(out) v(envsrc) i(vmeter) @n.xdut.xbias.xoa.nsg13_hv_nmos[ids]
.tran 10n 2u
.control
run
meas tran meter_a find i(vmeter) at=0.5u
let meter_ua = meter_a * 1e6
print meter_ua
.endc
.include ../../benches/measure_guards.inc
.end
