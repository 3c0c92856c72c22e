.param vdd=2
