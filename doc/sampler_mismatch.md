# Sampler mismatch over 300 seeds

`make mismatch` runs the sampler bench on the extracted sampler with 300 fixed
seeds at every corner, outside CI. So far only tt has been run, with
`signoff sim signoff/current_sampler.toml sampler --corner tt --samples 300`
on the drawn sampler of commit 49aa5c5 (NMOS half at 1:25 with a 2:1 fold).
The other corners have not been run.

| Corner | Current | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Limit |
|---|---|---|---|---|---|---|
| tt | +30 mA | -0.22 % | 0.78 % | -2.57 % | 2.13 % | within 4 % |
| tt | -30 mA | 0.15 % | 0.92 % | -2.62 % | 2.92 % | within 4 % |

Both currents are within the 4 % limit and within the +-3 % aim at tt. The
30-seed figure of the CI run (3.26 % at -30 mA) lies above the 300-seed band,
as the spread of a 30-sample sigma (about 13 %) allows. The extremes of the
300 single samples were -2.46 to 1.88 % at +30 mA and -2.44 to 2.34 % at
-30 mA.
