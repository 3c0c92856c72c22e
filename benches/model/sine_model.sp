.include ROOT/benches/board.sp
.include model_card.spice

* SUPPLIES AND MODULATOR
* The start of the transistors' sine: supplies in 20 ns, out and the load at 1.6 V and
* the load's current in the coil
vavdd avdd 0 pwl(0 0 20n {vdd})
vpvdd pvdd 0 pwl(0 0 20n {vdd})
renv envsrc env 50
nmodulator env out sw avdd pvdd 0 ripple fsw babtrack_model

* BOARD
xinductor sw coil board_inductor current=64m
vcoil coil out 0
vload out load 0
xload load pa_load
.ic v(out)=1.6 v(load)=1.6

* ENVELOPE
venv_src envsrc 0 dc 1.6 sin(1.6 0.8 2meg 0.5u)

.tran 0.2n 1.6u 0 0.5n uic

.control
pre_osdi ROOT/build/model/babtrack.osdi
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sine_model.dat v(out) v(envsrc) v(ripple) v(fsw)
let load_power = v(out) * i(vload)
let supply_power = -v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd)
meas tran p_load avg load_power from=1u to=1.5u
meas tran p_supply avg supply_power from=1u to=1.5u
let efficiency_pct = 100 * p_load / p_supply
print efficiency_pct
.endc
.end
