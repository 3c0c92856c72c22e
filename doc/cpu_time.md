# CPU time of the sign-off

The sign-off is CPU-bound, and almost all of its time is ngspice evaluating
PSP devices in the whole-circuit transients. CI has 120 minutes on a machine
that may have only two cores, so `.ci/run` is held to 200 core-minutes of CPU
(user and system time of everything it runs), with an aim of 150, and prints
both its wall time and its CPU time at the end.

## How it is measured

- The total is the shell's `times` at the end of `.ci/run`, which counts every
  process that the script waited for.
- The time of each bench comes from the run folders that signoff leaves, one
  folder a simulation (`scripts/run_times.tcl`, printed by `.ci/run`). A deck's
  run starts when signoff writes run.sp and ends with the last line of run.log;
  a command bench (the model) starts with command.log.cmd and ends with its
  newest file. Each run is one single-threaded ngspice, so with one run a core
  and nothing else on the machine its wall time is its CPU time. Eight copies
  of the ripple run at tt side by side took 292.8 s of wall and 291.5 s of user
  time each, and one alone 285.3 s and 284.6 s (extracted sampler and
  comparator before the merge, 44097bd).
- That holds only on a quiet machine. The CI run of 44097bd shared the machine
  with other simulations, and its folders add up to 282 core-minutes, as much
  as its whole measured CPU time, so its per-run times are stretched by the
  sharing and are not used below.
- `scripts/cpu_table.tcl` measures one bench, `signoff sim CONFIG BENCH` at
  every corner of its rows, under GNU time, outside CI.

## Now (4c6ebba)

The clean-clone run of 4c6ebba took 120 core-minutes (7,157 s user and 62 s
system) and 1863 s of wall time on 8 cores. It shared the machine with a
300-seed sampler run on two cores and a layout extraction on one, so its
per-run times below are wall times stretched by that sharing (they add up to
142 core-minutes, more than the measured total), while the total is the CPU
that `.ci/run` itself used.

| Configuration | Stage | Bench | Runs | Core-minutes | Seconds a run | Longest run, s |
|---|---|---|---|---|---|---|
| babtrack | spec | ripple | 13 | 26.3 | 121 | 201 |
| current_sampler | spec | sampler | 60 | 25.4 | 25 | 38 |
| babtrack | spec | standby | 12 | 16.7 | 84 | 153 |
| babtrack | spec | tracking | 4 | 14.2 | 213 | 271 |
| babtrack | spec | model | 4 | 11.1 | 166 | 292 |
| babtrack | spec | sampler | 76 | 9.3 | 7 | 13 |
| babtrack | spec | ripple_bond_wires | 2 | 9.0 | 270 | 283 |
| babtrack | fault comparator_bias_doubled | model | 4 | 7.7 | 116 | 168 |
| babtrack | spec | papr | 1 | 6.5 | 392 | 392 |
| babtrack | spec | sampler_step | 36 | 6.5 | 11 | 17 |
| current_comparator | spec | comparator | 4 | 2.0 | 31 | 33 |
| current_comparator | fault one_sided_hysteresis | comparator | 4 | 1.9 | 28 | 29 |
| babtrack | fault standby_class_ab_unclamped | standby | 4 | 1.8 | 27 | 30 |
| babtrack | spec | stability | 60 | 1.2 | 1 | 3 |
| switching_stage | spec | switching_stage | 4 | 0.7 | 10 | 11 |
| babtrack | spec | quiescent | 1 | 0.5 | 27 | 27 |
| current_comparator | fault runaway_vy_track | comparator | 1 | 0.5 | 27 | 27 |
| bias_cell | spec | startup | 8 | 0.4 | 3 | 4 |
| babtrack | spec | startup | 8 | 0.3 | 2 | 3 |
| babtrack | spec | linear_ac | 4 | 0.1 | 2 | 2 |
| linear_amplifier | spec | stability | 4 | 0.1 | 1 | 2 |
| all | | | 314 | 141.9 | | |

Two changes moved the budget since 5d7466a:
- The fault one_sided_hysteresis moved from four ripple runs (16.4
  core-minutes in the run of 5d7466a) to four runs of the comparator's own
  bench (1.9 here).
- The sampler's own configuration now simulates signoff's flat extraction
  with resistance (about 4,000 resistors), with KLU as its solver. A run took
  14 to 16 s with KLU against 42 to 43 s with ngspice's default solver, and
  the 60 runs of the row 16 minutes on one core, against 5 minutes on the
  merged netlist without resistance (one at a time, while a CI run used the
  other cores). They read 25 s a run in the table because they ran beside
  the 300-seed run.

The bar of 200 core-minutes is met, and so is the aim of 150. The total was
not measured on a quiet machine for this tree, so the table's per-run times
are not a baseline for the next change.

## Before the sampler was redrawn (5d7466a)

The clean-clone run of 5d7466a, with all five cells drawn and simulated from
the project's own extraction, took 181 core-minutes (10,782 s user and 89 s
system) and 2376 s of wall time on 8 cores, with nothing else running. Its
simulations, from `.ci/run`'s own table:

| Configuration | Stage | Bench | Runs | Core-minutes | Seconds a run | Longest run, s |
|---|---|---|---|---|---|---|
| babtrack | spec | ripple | 13 | 33.2 | 153 | 207 |
| babtrack | spec | standby | 12 | 21.7 | 108 | 212 |
| babtrack | fault one_sided_hysteresis | ripple | 4 | 16.4 | 246 | 274 |
| babtrack | spec | tracking | 4 | 15.2 | 228 | 273 |
| babtrack | spec | model | 4 | 12.8 | 192 | 307 |
| babtrack | fault comparator_bias_doubled | model | 4 | 12.2 | 182 | 271 |
| babtrack | spec | ripple_bond_wires | 2 | 10.8 | 326 | 334 |
| babtrack | spec | papr | 1 | 8.9 | 533 | 533 |
| babtrack | spec | sampler | 76 | 7.8 | 6 | 8 |
| babtrack | spec | sampler_step | 36 | 6.9 | 12 | 14 |
| current_sampler | spec | sampler | 60 | 6.2 | 6 | 14 |
| current_comparator | spec | comparator | 4 | 2.5 | 37 | 41 |
| babtrack | fault standby_class_ab_unclamped | standby | 4 | 2.2 | 32 | 35 |
| babtrack | spec | stability | 60 | 1.6 | 2 | 3 |
| switching_stage | spec | switching_stage | 4 | 0.8 | 12 | 12 |
| current_comparator | fault runaway_vy_track | comparator | 1 | 0.6 | 35 | 35 |
| bias_cell | spec | startup | 8 | 0.4 | 3 | 6 |
| babtrack | spec | quiescent | 1 | 0.3 | 20 | 20 |
| babtrack | spec | startup | 8 | 0.3 | 2 | 3 |
| babtrack | spec | linear_ac | 4 | 0.1 | 2 | 2 |
| linear_amplifier | spec | stability | 4 | 0.1 | 1 | 2 |
| all | | | 314 | 161.1 | | |

The simulations take 161 of the 181 core-minutes. The other 20 go to the
build, above all `make layout` (about 6 minutes, most of it Magic's
hierarchical extraction of the switching stage with its 680 decoupling copies
and 1040 switch fingers), the unit tests, and signoff's own extractions, DRC
and LVS of the five cells in their configurations and in the fault copies.
The whole circuit's spec stage took 991 s of wall time and its faults 662 s.

A second clean-clone run, of 8f2a9ef, gave the same values in 2323 s and 176
core-minutes (10,479 s user and 86 s system), which shows the spread between
two runs of one tree on this machine. The bar of 200 core-minutes is met, and
the aim of 150 is missed. With the
sampler and comparator alone drawn (clean-clone run of 7d595b8, table below),
the same benches took 139 core-minutes of simulation and 141 in all. Drawing
the amplifier, switching stage and bias cell kept the device count at 229
(from 226), but added about 5,000 fF of wiring capacitance on the amplifier's
nets and 19,600 fF on the switching stage's, and the ripple runs now average
153 s against 137 s.

### Before the last three cells were drawn (7d595b8)

The clean-clone run of 7d595b8 took 141 core-minutes (8,420 s user and 60 s
system) and 1460 s of wall time on 8 cores, with nothing else running.

| Configuration | Stage | Bench | Runs | Core-minutes | Seconds a run | Longest run, s |
|---|---|---|---|---|---|---|
| babtrack | spec | ripple | 13 | 29.7 | 137 | 186 |
| babtrack | spec | standby | 12 | 18.1 | 90 | 170 |
| babtrack | fault one_sided_hysteresis | ripple | 4 | 14.2 | 212 | 260 |
| babtrack | spec | tracking | 4 | 13.8 | 207 | 247 |
| babtrack | spec | model | 4 | 10.3 | 155 | 264 |
| babtrack | fault comparator_bias_doubled | model | 4 | 9.4 | 142 | 203 |
| babtrack | spec | ripple_bond_wires | 2 | 9.2 | 276 | 281 |
| babtrack | spec | sampler | 76 | 7.5 | 6 | 8 |
| babtrack | spec | papr | 1 | 7.3 | 437 | 437 |
| current_sampler | spec | sampler | 60 | 6.5 | 6 | 12 |
| babtrack | spec | sampler_step | 36 | 6.4 | 11 | 12 |
| current_comparator | spec | comparator | 4 | 2.6 | 39 | 42 |
| babtrack | fault standby_class_ab_unclamped | standby | 4 | 1.6 | 23 | 24 |
| babtrack | spec | stability | 60 | 1.3 | 1 | 5 |
| current_comparator | fault runaway_vy_track | comparator | 1 | 0.4 | 24 | 24 |
| babtrack | spec | quiescent | 1 | 0.3 | 19 | 19 |
| babtrack | spec | startup | 8 | 0.3 | 2 | 3 |
| babtrack | spec | linear_ac | 4 | 0.1 | 1 | 1 |
| all | | | 298 | 138.9 | | |

The clean-clone run before it, of 837aff4 on the same machine, took 126
core-minutes with the same benches, but its model bench stopped early at
ff_cold (design_failures.md, extraction). Its runs were 2 to 25 % shorter
than those of 7d595b8 (ripple 129 s a run against 137 s, papr 350 s against
437 s), whose only change is the folding of two capacitor-only nets in the
sampler's netlist. Whether that change or the speed of the machine accounts
for the difference was not measured.

## What brought it down

| Change | Effect |
|---|---|
| Whole-circuit and sampler runs start near their operating point: a 20 ns supply ramp, out and the coil current set by initial conditions, figures from 0.5 us (bench_start.md) | 15 to 53 % less CPU a run |
| The model bench runs the transistors' sine at tt only, where model_agreement is locked; `make model-corners` runs it at every corner outside CI | about 160 s less at each of the other corners, in the spec stage and again under the model fault |
| The standby current comes from a run with en low that never switches | about 23 s a corner |
| The drawn cells are simulated from the project's own extraction, with each transistor's fingers merged into one device (extraction.md) | whole circuit from 389 to 226 devices, the ripple run at tt from 285 s to about 168 s |
| One run a core, the whole circuit's configuration first | wall time only |

The step added the standby bench (four current runs and eight wake-up runs),
the bond-wire bench at two corners and the standby fault's four current
runs, 29 core-minutes in all here.

## Tried and not kept

- reltol = 1e-3 (ngspice's default) in place of 1e-4. One ripple run at tt
  took 130 s instead of 263 s with every figure within 0.2 % (body_ns within
  2.1 %), but in the spec stage of a sign-off of 0342730 with it, 14 runs
  stopped with "timestep too small" (tracking at tt, ripple at ff_cold and at
  tt 2.4 V, six of the eight wake-up runs, a sampler seed and others), and so
  did the model's transistor sine. reltol stays at 1e-4.
- A maximum time step of 1 ns in place of 0.5 ns in the ripple deck: the same
  CPU time (264 s against 263 s at tt), because the truncation error sets the
  step.
- KLU: 7 % less CPU on the ripple run at tt with identical figures. It was
  not run on the whole sign-off, so it is not in use.

## Before (18e4e48)

Measured with `tclsh scripts/cpu_table.tcl build/cpu 3 ...` in a clone of
18e4e48, the last clean-clone CI before standby, with three simulations at a
time and the sampler and comparator on Magic's flat extraction.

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

The faults, the cells' own configurations, DRC, LVS and the build were not
measured then. The CI run of 18e4e48 took 2459 s on 8 cores.

## Where the next minutes go

The ripple, standby, tracking and bond-wire benches still take most of the
simulation time. The extractions with resistance that the other cells'
configurations are to get will add to it, and the amplifier's rc extraction
took a few minutes with about 8,200 resistors. The levers left that keep
every check are KLU for those configurations (as for the sampler's), and the
switching stage's extraction time in `make layout` (the decoupling array
could be one arrayed cell).
