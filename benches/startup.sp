bias cell start-up on a supply ramp
.param ramp=1e-6
.param t90={1u + 0.9*ramp}
.param tend={1u + ramp + 20u}

* SUPPLY
vramp src 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
rsupply src avdd 0.1

* BIAS CELL AND LOADS
xbias avdd en_b ib_amp ib_smp ib_cmp avdd 0 bias_cell
vamp load_amp ib_amp 0
xload_amp load_amp load_amp avdd avdd sg13_hv_pmos w=4u l=1u
xload_smp ib_smp ib_smp avdd avdd sg13_hv_pmos w=4u l=1u
xload_cmp ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=4u l=1u

* FIGURES
* The first crossing is measured from time zero, so a cell that is already running at 90% gives zero and one that never starts gives no value.
.tran {min(ramp/200, 50n)} {tend} 0 {min(ramp/200, 50n)}
.meas tran t_start when i(vamp)=5u rise=1
.meas tran start_us param='max(0, t_start - t90)*1e6'
.meas tran ib_ua avg par('i(vamp)*1e6') from={tend - 2u} to={tend - 1n}
.end
