babtrack sampler step settling after a 2 mA load step
.param venv=1.6 iout=0
.include board.sp
.include sampler_fixture.inc

* LOAD STEP
istep out 0 pwl(0 0 3u 0 3.001u 2m)

.save i(vamp) i(vsense)
.tran 0.1n 3.2u 0 0.5n uic

.control
run
.endc
.include measure_step.inc
.end
