# CPU time of the sign-off

The sign-off is CPU-bound, and almost all of its time is ngspice evaluating
PSP devices in the whole-circuit transients. CI has 120 minutes on a machine
that may have only two cores, so `.ci/run` is held to 200 core-minutes of CPU
(user and system time of everything it runs), with an aim of 150, and prints
both its wall time and its CPU time at the end.

## How it is measured

`scripts/cpu_table.tcl` runs one bench at a time, `signoff sim CONFIG BENCH` at
every corner of its rows, or one group of checks, `signoff run CONFIG --only
CHECKS`, under GNU time, and reads the user and system time of the command and
every simulation it started. A run is one simulation folder (one corner, level
and seed). Other work shared the machine, which moves wall time but barely
moves CPU time. The total of `.ci/run` comes from the shell's `times` at its
end, which counts every process that it waited for.

## Before (18e4e48)

Measured with `tclsh scripts/cpu_table.tcl build/cpu 3 ...` in a clone of
18e4e48, the state of the last clean-clone CI before this step, with three
simulations at a time and the sampler and comparator extracted.

| Bench | Runs | User s | System s | CPU s a run | CPU min | Wall s |
|---|---|---|---|---|---|---|
| ripple | 13 | 4084 | 11 | 315 | 68.3 | 1748 |
| tracking | 4 | 1950 | 6 | 489 | 32.6 | 1047 |
| papr | 1 | 883 | 2 | 885 | 14.8 | 888 |
| model | 4 | 2218 | 10 | 557 | 37.1 | 1079 |
| sampler | 76 | 1101 | 8 | 15 | 18.5 | 399 |
| sampler_step | 36 | 1725 | 7 | 48 | 28.9 | 588 |
| quiescent | 1 | 66 | 1 | 67 | 1.1 | 67 |
| linear_ac | 4 | 6 | 0 | 2 | 0.1 | 4 |
| stability | 60 | 53 | 3 | 1 | 0.9 | 20 |
| startup | 8 | 14 | 1 | 2 | 0.2 | 6 |
| spec stage of signoff/babtrack.toml | 208 | | | | 202.5 | |

The whole circuit's spec stage alone took 202.5 core-minutes, more than the
200 of the bar. The model bench's four runs each held a transistor sine of
2.6 us beside its block runs. The planted faults, the sampler's and the
comparator's own configurations, DRC, LVS and the build were not measured
here: `signoff run --only faults` first runs the clean rows again, which mixes
the two, and that run was stopped. The CI run of 18e4e48 took 2459 s on 8
cores, about 320 core-minutes at most with every core busy.

## After

The whole `.ci/run` of the clean-clone run named in the README, from its own
last line, and the share of each bench from the same tree.

The clean-clone run of commit 44097bd took 282 core-minutes (16,860 s user
and 79 s system) and 2955 s of wall time on 8 cores. That is over the bar of
200 core-minutes. Its spec stage alone (1564 s of wall time on 8 cores) and
its faults (1029 s) each kept every core busy, so the split below, an
estimate of about 170 core-minutes with the faults, is about 110
core-minutes short of what was measured, and must be measured bench by bench
before the next step is budgeted from it.

The split by bench below was not measured whole for this tree. It scales each
bench's total above by the CPU time of one run at tt before and after its
change, measured one run at a time on this machine (doc/bench_start.md), and
adds the new benches from runs of their own. It is an estimate, and the
measured total above is the binding figure.

| Bench | Runs | CPU s a run at tt, before | after | CPU min, estimate |
|---|---|---|---|---|
| ripple | 13 | 232 | 168 | 49.5 |
| tracking | 4 | 256 | 209 | 26.6 |
| papr | 1 | 505 | 430 | 12.6 |
| model | 4 | 315 | 259 at tt, about 95 elsewhere | 9.1 |
| sampler | 76 | 7.8 | 5.3 | 12.6 |
| sampler_step | 36 | 17.6 | 8.3 | 13.6 |
| quiescent | 1 | 25.5 | 12.4 | 0.5 |
| linear_ac, stability, startup | 72 | | unchanged | 1.2 |
| standby, en low | 4 | | 27 | 1.8 |
| standby, wake-up and sleep | 8 | | about 120 | 16 |
| ripple_bond_wires | 2 | | about 170 | 5.7 |
| spec stage of signoff/babtrack.toml | 222 | | | about 149 |

The faults add their rows' runs again at every corner: four ripple runs for
one_sided_hysteresis, four model runs for comparator_bias_doubled and four
standby current runs for standby_class_ab_unclamped, about 22 core-minutes.
The sampler's own configuration (60 runs), the comparator's, DRC, LVS and
the build take the rest.

## What changed

- Whole-circuit and sampler runs start near their operating point. The
  supplies rise in 20 ns with out and the coil current set by initial
  conditions, and figures are read from 0.5 us (doc/bench_start.md). The
  ripple runs went from 2.35 to 1.35 us, the tracking runs from 3.1 to 2.1 us,
  the high-PAPR run from 4.85 to 3.85 us, the sampler runs from 2 to 0.9 us and
  the step runs from 1.7 to 0.6 us.
- The model bench runs the transistors' sine at tt only, where model_agreement
  is locked. `make model-corners` compares model and transistors at every
  corner outside CI (doc/model.md).
- The standby bench's current runs never switch, and its wake-up runs hold en
  high for 1 us, the part of the run that costs CPU time.
- `.ci/run` runs one simulation a core, with the whole circuit's configuration
  first, because it holds the longest runs.

New work added runs: the standby bench (four current runs and eight wake-up
runs), the bond-wire bench at two corners and the standby fault's four current
runs.
