.include ROOT/benches/whole_circuit.inc
.include ROOT/benches/board.sp
.include ROOT/circuits/babtrack.spice

* ENVELOPE
* One period of record from 2 us, with 100 ns either side for the delay search.
venv_src envsrc 0 dc 1.6 sin(1.6 0.8 2meg 1.5u)

.save v(out) v(envsrc) v(sw) v(avdd) v(pvdd) i(vload) i(vavdd) i(vpvdd)
.tran 0.2n 2.6u 0 0.5n uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sine_transistors.dat v(out) v(envsrc) v(sw)
let load_power = v(out) * i(vload)
let supply_power = -v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd)
meas tran p_load avg load_power from=2u to=2.5u
meas tran p_supply avg supply_power from=2u to=2.5u
let efficiency_pct = 100 * p_load / p_supply
print efficiency_pct
.endc
.end
