step measures against the output pair's current, not the amplifier pin's
* isense steps by -40 uA with 30% overshoot, the output pair's current steps by 2 mA
* with 10% overshoot, and the amplifier pin's current steps cleanly, so the sampler's
* own share is 20%
isense sense 0 pwl(0 0.6m 0.4u 0.6m 0.405u 0.652m 0.410u 0.640m)
vsense sense 0 0
iamp 0 amp pwl(0 30m 0.4u 30m 0.401u 32m)
vamp amp 0 0
ipr 0 pr pwl(0 30m 0.4u 30m 0.405u 32.2m 0.410u 32m)
rpr pr 0 1
.tran 0.1n 0.6u 0 0.1n
.control
run
let ipair = v(pr)
.endc
.include ../../benches/measure_step.inc
.end
