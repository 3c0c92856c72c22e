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

BASELINE_TABLE

## After

The whole `.ci/run` of the clean-clone run named in the README, from its own
last line, and the share of each bench from the same tree.

AFTER_TABLE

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
