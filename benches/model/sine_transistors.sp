.param vstart=1.6
.include ROOT/benches/whole_circuit.inc
.include ROOT/benches/board.sp
.include ROOT/circuits/babtrack.spice

* ENVELOPE
* One period of record from 1 us, with 100 ns either side for the delay search.
venv_src envsrc 0 dc 1.6 sin(1.6 0.8 2meg 0.5u)

.save v(out) v(envsrc) v(sw) v(avdd) v(pvdd) i(vload) i(vavdd) i(vpvdd)
.tran 0.2n 1.6u 0 0.5n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sine_transistors.dat v(out) v(envsrc) v(sw)
let load_power = v(out) * i(vload)
let supply_power = -v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd)
meas tran p_load avg load_power from=1u to=1.5u
meas tran p_supply avg supply_power from=1u to=1.5u
let efficiency_pct = 100 * p_load / p_supply
print efficiency_pct
.endc
.end
