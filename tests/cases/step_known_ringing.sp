step measures on currents with a known answer
* isense steps by -40 uA with 30% overshoot and is back at its final value 10 ns
* after the step, the amplifier's current overshoots by 10% on its 2 mA step
isense sense 0 pwl(0 0.6m 0.4u 0.6m 0.405u 0.652m 0.410u 0.640m)
vsense sense 0 0
iamp 0 amp pwl(0 30m 0.4u 30m 0.401u 32.2m 0.402u 32m)
vamp amp 0 0
.tran 0.1n 0.6u 0 0.1n
.control
run
* one ideal source stands for the amplifier, so the output pair carries i(vamp)
let ipair = i(vamp)
.endc
.include ../../benches/measure_step.inc
.end
