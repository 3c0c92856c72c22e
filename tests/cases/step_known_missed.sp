step measures on currents with a known answer
* isense steps by only -10 uA, which the measure takes as a missed step
isense sense 0 pwl(0 0.6m 3u 0.6m 3.005u 0.61m)
vsense sense 0 0
iamp 0 amp pwl(0 30m 3u 30m 3.001u 32m)
vamp amp 0 0
.tran 0.1n 3.2u 0 0.1n
.control
run
.endc
.include ../../benches/measure_step.inc
.end
