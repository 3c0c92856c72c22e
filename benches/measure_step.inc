* STEP RESPONSES
* Both currents are scaled to their own step, so 1 is the settled value. The sampler
* figure is the overshoot of isense beyond that of the output pair's current ipair
* (which the deck gives), because the replicas follow the pair's own ringing and only
* the excess belongs to the local loops. The deck steps the load at 0.4 us.
.control
meas tran sense_before avg i(vsense) from=0.35u to=0.4u
meas tran sense_after avg i(vsense) from=0.57u to=0.6u
meas tran pair_before avg ipair from=0.35u to=0.4u
meas tran pair_after avg ipair from=0.57u to=0.6u

* A step under 20 uA means the sampler missed it, so no figure is printed.
let sense_step = sense_after - sense_before
let pair_step = pair_after - pair_before
if abs(sense_step) > 20e-6
  let sense_norm = (i(vsense) - sense_before) / sense_step
  let pair_norm = (ipair - pair_before) / pair_step
  meas tran sense_peak max sense_norm from=0.4u to=0.6u
  meas tran pair_peak max pair_norm from=0.4u to=0.6u
  let pair_overshoot_pct = (pair_peak - 1) * 100
  let step_overshoot_pct = (sense_peak - pair_peak) * 100
  let sense_error = abs(sense_norm - 1)
  meas tran settle_time when sense_error=0.05 cross=last from=0.4u to=0.6u
  let step_settle_ns = (settle_time - 0.4u) * 1e9
  print step_overshoot_pct pair_overshoot_pct step_settle_ns
end
.endc
