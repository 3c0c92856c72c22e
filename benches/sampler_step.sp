babtrack sampler step settling after a 2 mA load step
.param venv=1.6 iout=0
.include board.sp
.include sampler_fixture.inc

* LOAD STEP
* At 2 us, when the sampler has been still for half a microsecond (see the ratio measure).
istep out 0 pwl(0 0 2u 0 2.001u 2m)

.save i(vamp) i(vsense)
.tran 0.1n 2.2u 0 0.5n uic

.control
run
.endc
.include measure_step.inc
.end
