step measures on currents with a known answer
* isense steps by only -10 uA, which the measure takes as a missed step
isense sense 0 pwl(0 0.6m 2u 0.6m 2.005u 0.61m)
vsense sense 0 0
iamp 0 amp pwl(0 30m 2u 30m 2.001u 32m)
vamp amp 0 0
.tran 0.1n 2.2u 0 0.1n
.control
run
* one ideal source stands for the amplifier, so the output pair carries i(vamp)
let ipair = i(vamp)
.endc
.include ../../benches/measure_step.inc
.end
