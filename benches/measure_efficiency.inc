* EFFICIENCY
* Load power over the power of both supplies, over two envelope periods.
.control
let load_power = v(out) * i(vload)
let supply_power = -v(avdd) * i(vavdd) - v(pvdd) * i(vpvdd)
meas tran p_load avg load_power from=1u to=2u
meas tran p_supply avg supply_power from=1u to=2u
let efficiency_pct = 100 * p_load / p_supply
print efficiency_pct
.endc
