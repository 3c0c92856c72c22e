include = "tests/cases/rows_limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "noise"
figure = "ac.noise_uv"
max = 10
unit = "uV"
