# Sampler mismatch over 300 seeds

`make mismatch` runs the sampler bench on the extracted sampler with 300 fixed
seeds at every corner, outside CI. Each corner was run with
`signoff sim signoff/current_sampler.toml sampler --corner CORNER --samples 300`
on the drawn sampler as it stands since commit 49aa5c5 (NMOS half at 1:25 with
a 2:1 fold): tt on commit 49aa5c5, and ss_cold, ss_hot and ff_cold on commit
c3cf2ce (the same sampler, amplifier and comparator). Those runs averaged the
currents from 3.5 to 4 us. The bench now averages from 1.5 to 2 us, where the
same currents are still to seven digits (three seeds at each current at ss_cold, hand runs of the
same decks), so the figures stand for the bench as it is. The 30-seed row at
tt gave the same band from both windows (3.2611 % at -30 mA, signoff sim of
the sampler bench on the tree after commit 0d8ba97).

Mean and sigma are those of the 300 samples; the band is mean +- 3 sigma.

| Corner | Current | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Extremes of the 300 | Limit |
|---|---|---|---|---|---|---|---|
| tt | +30 mA | -0.22 % | 0.78 % | -2.57 % | 2.13 % | -2.46 to 1.88 % | within 4 % |
| tt | -30 mA | 0.15 % | 0.92 % | -2.62 % | 2.92 % | -2.44 to 2.34 % | within 4 % |
| ss_cold | +30 mA | -0.28 % | 0.76 % | -2.56 % | 2.00 % | -2.41 to 1.79 % | within 4 % |
| ss_cold | -30 mA | 0.16 % | 0.91 % | -2.57 % | 2.90 % | -2.43 to 2.27 % | within 4 % |
| ss_hot | +30 mA | -0.26 % | 0.70 % | -2.38 % | 1.85 % | -2.30 to 1.57 % | within 4 % |
| ss_hot | -30 mA | 0.13 % | 0.77 % | -2.18 % | 2.44 % | -2.02 to 1.94 % | within 4 % |
| ff_cold | +30 mA | -0.19 % | 0.87 % | -2.79 % | 2.40 % | -2.65 to 2.16 % | within 4 % |
| ff_cold | -30 mA | 0.17 % | 1.09 % | **-3.11 %** | **3.46 %** | -2.88 to 2.77 % | within 4 % |

Every band is within the 4 % limit. The +-3 % aim is met at tt, ss_cold and
ss_hot, and missed at ff_cold on the -30 mA side (3.46 %), where the NMOS half
of the sampler carries the current and fast, cold devices widen its spread.
That aim was worked on three times (doc/design_failures.md, sampler ratio
error) and stays missed.

Each corner took 17 to 22 minutes on 5 of the 8 cores (600 runs). The 30-seed
row in CI runs at tt and draws a small sample of the same spread: its 3 sigma
figure has a spread of its own of about 13 %. It read 3.26 % at tt in the CI
runs of commits 49aa5c5 and 213d139, and a `signoff sim` of the same 30 seeds
at ff_cold read 3.91 % on commit 49aa5c5 (doc/design_failures.md), above the
300-seed band there and still inside the limit.

## With the fingers merged

The 300-seed table above is from Magic's flat extraction, where each finger of
a transistor was a device of its own and drew its own width and length error.
The kit draws those errors once per instance, so the flat extraction averaged
them over the fingers and read less spread than the schematic. Since 7d595b8
every configuration simulates the project's own extraction, whose transistors
draw once per schematic instance as the schematic does (extraction.md). The
30-seed row at tt then reads 3.87 % at -30 mA and -2.55 % at +30 mA (3 sigma
about the mean, clean-clone CI run of 7d595b8) against the 4 % limit, where the
flat extraction read -2.77 % at +30 mA in the run of 44097bd. The row is met
with 0.13 % to spare. `make mismatch` was not run on the merged netlist, so the
300-seed bands above are not those of the netlist that CI judges. The ff_cold
band on the -30 mA side, 3.46 % on the flat extraction, has the least room and
must be run again before the mismatch figures are quoted.
