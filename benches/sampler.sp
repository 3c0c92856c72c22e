babtrack sampler ratio error at a steady output
.param venv=1.6 iout=0.03
.include board.sp
.include sampler_fixture.inc

.save v(out) v(pwm) v(isense_cmp) i(vamp) i(vsense) i(vavdd)
.tran 1n 0.9u 0 5n uic

.control
run
.endc
.include measure_ratio.inc
.end
