# babtrack

babtrack is a hybrid envelope-tracking supply modulator IP for IHP SG13G2,
built from sg13_hv devices. It drives the drain of the PA driver in a 2 GHz
transmitter from a 3.0 to 3.6 V supply, between -20 and 85 C, into 25 ohm in
parallel with 20 pF. A class-AB linear amplifier in unity gain sets the output
from the envelope. Replicas of its output pair copy the amplifier's output
current, scaled by 1/50, into a hysteretic current comparator, which drives
the power switches directly. The PMOS replica is 1:50, and the NMOS replica
is 1:12.5 with a 4:1 fold, which quarters its mismatch variance. The switcher carries the slow, large part of the load
current through an off-chip inductor, and the amplifier supplies the fast
remainder and absorbs the inductor ripple. There is no sense resistor,
transimpedance stage or reference voltage in the loop.

The datasheet for an integrator is `doc/datasheet.md`, and the cycle-averaged
Verilog-A model is described in `doc/model.md`.

```
            50 ohm   +------------------+  out                       out
 env >------/\/\---->| linear_amplifier |--------+--------------------+----> PA driver drain
                +--->| inn   class-AB   |        |                    |      (25 ohm || 20 pF)
                |    +----+--------+----+        |       L 2.2 uH     |
                |   pgate |  ngate |             |    +---UUUU--------+
                +---------|--------|-------------+    | sw  (off-chip: Rs 0.2 ohm, Rp 1119 ohm)
                          v        v                  |
                 +-----------------+ isense +--------------------+ pwm +-----------------+
                 | current_sampler |------->| current_comparator |---->| switching_stage |
                 | replicas, 1:50  |        | push-pull, +-180 uA|     | drivers, dead   |
                 | folded mirrors  |        | hysteresis         |     | time            |
                 +-----------------+        +--------------------+     +-----------------+
 bias_cell (beta multiplier with start-up) feeds ib_amp, ib_smp, ib_cmp
```

## Results

All figures below come from one run: `bash .ci/run` in a clean clone of
commit 5d7466a on 2026-12-21, with an empty HOME, on 8 cores. All five cells
(amplifier, sampler, comparator, switching stage and bias cell) are drawn, and
every configuration simulates the project's own extraction of them (Magic,
capacitance only, each transistor's fingers merged into one device as the
schematic draws it, `doc/extraction.md`). The wires between the blocks at the
top level are still estimated loads, so a whole-circuit row is judged on the
extracted core with an estimated top level. The model rows judge the
cycle-averaged Verilog-A model, whose parameters come from block runs of the
same netlists at each corner (`doc/model.md`). The corners are tt, ss_cold,
ss_hot and ff_cold of the locked limits, and the sampler's mismatch row uses
30 fixed seeds at tt.

The table lists the locked rows first (`signoff/babtrack.limits.toml`), then
the project's own rows of `signoff/babtrack.toml`, then the rows of the five
drawn cells' own configurations. tt is the worst figure at tt over the row's
levels and currents, Worst is the worst over every corner, and Margin is its
distance to the nearer bar in the row's unit, negative where the bar is
missed. `make datasheet` writes it, and the same table in
`doc/datasheet.md`, from the run's values.

<!-- rows: written by scripts/datasheet_rows.tcl, do not edit by hand -->
| Row | Limit | tt | Worst | Where | Margin | Status | From |
|---|---|---|---|---|---|---|---|
| tracking_error | at most 3 % | 0.5368 | 0.6446 | ss_hot | 2.355 | met | extracted core |
| bandwidth | at least 10 MHz | 140.8 | 109.7 | ss_hot | 99.73 | met | extracted core |
| ripple | at most 60 mV | 42.65 | 42.74 | ss_hot venv=1.6 | 17.26 | met | extracted core |
| efficiency | at least 45 % | 71.53 | 68.81 | ff_cold | 23.81 | met | extracted core |
| quiescent_current | at most 8 mA | 6.618 | 6.618 | tt | 1.382 | met | extracted core |
| sampler_ratio_error | -4 to 4 % | 3.618 | 3.618 | tt iout=-0.03, 3sigma of 30 samples | 0.3823 | met | extracted core |
| model_agreement | -0.5 to 0.5 % | 0.0186 | 0.0186 | tt | 0.4814 | met | model, block runs on the extracted core |
| bandwidth_stretch | at least 20 MHz | 140.8 | 109.7 | ss_hot | 89.73 | met (stretch) | extracted core |
| efficiency_stretch | at least 60 % | 71.53 | 71.53 | tt | 11.53 | met (stretch) | extracted core |
| papr_tracking | at most 3 % | 0.6051 | 0.6051 | tt | 2.395 | met | extracted core |
| switcher_share | at least 95 % | 98.17 | 97.08 | ss_hot venv=1.6 | 2.082 | met | extracted core |
| switching_frequency | 5 to 20 MHz | 16.4 | 6.355 | ss_hot venv=2.4 | 1.355 | met | extracted core |
| phase_margin | at least 45 deg | 60.03 | 57.73 | ff_cold venv=2.4 | 12.73 | met | extracted core |
| startup | at most 10 us | 0 | 0.08406 | ss_cold ramp=1e-06 | 9.916 | met | extracted core |
| ripple_ss_hot_high_supply | at most 60 mV | not run | 46.55 | ss_hot vdd=3.6 venv=1.6 | 13.45 | met | extracted core |
| ripple_bond_wires | at most 60 mV | 42.9 | 44.85 | ff_cold venv=1.6 | 15.15 | met | extracted core |
| standby_current | at most 10 uA | 0.01211 | 0.02788 | ss_hot awake=0 | 9.972 | met | extracted core |
| standby_drift | at most 5 % | 1.363 | 3.253 | ss_cold awake=0 | 1.747 | met | extracted core |
| wake_time | at most 2 us | 0.105 | 0.9313 | ss_hot awake=1 rload=25 | 1.069 | met | extracted core |
| wake_overshoot | at most 160 mV | 146.6 | 152.7 | ff_cold awake=1 rload=1000000000.0 | 7.287 | met | extracted core |
| sleep_time | at most 1 us | 0.5624 | 0.603 | ff_cold awake=1 rload=25 | 0.397 | met | extracted core |
| sleep_undershoot | at least -300 mV | 0.003086 | -180.5 | ss_cold awake=1 rload=1000000000.0 | 119.5 | met | extracted core |
| standby_shoot_through | at most 1 mA | 0.0002371 | 0.0002371 | tt awake=1 rload=1000000000.0 | 0.9998 | met | extracted core |
| model_tracking_error | at most 3 % | 0.5553 | 0.7095 | ss_hot | 2.29 | met | model, block runs on the extracted core |
| model_efficiency | at least 45 % | 71.75 | 68.55 | ff_cold | 23.55 | met | model, block runs on the extracted core |
| model_switching_frequency_bottom | 5 to 20 MHz | 12.58 | 14.27 | ss_cold | 5.733 | met | model, block runs on the extracted core |
| model_switching_frequency_top | 5 to 20 MHz | 12.1 | 7.065 | ss_hot | 2.065 | met | model, block runs on the extracted core |
| model_switching_frequency_peak | at most 20 MHz | 16.84 | 18.21 | ff_cold | 1.787 | met | model, block runs on the extracted core |
| model_ripple_estimate | 0.67 to 1.5 | 1.001 | 1.001 | tt | 0.331 | met | model, block runs on the extracted core |
| tracking_start_bias | at least 5 uA | 19.94 | 15.39 | ss_cold | 10.39 | met | extracted core |
| tracking_start_error | at most 50 mV | 5.359 | 15.66 | ss_cold | 34.34 | met | extracted core |
| papr_start_bias | at least 5 uA | 19.95 | 19.95 | tt | 14.95 | met | extracted core |
| papr_start_error | at most 50 mV | 23.18 | 23.18 | tt | 26.82 | met | extracted core |
| ripple_start_bias | at least 5 uA | 19.93 | 15.39 | ss_cold venv=1.6 | 10.39 | met | extracted core |
| ripple_start_error | at most 50 mV | 13.68 | 14.47 | ss_cold venv=1.6 | 35.53 | met | extracted core |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 | tt | 14.94 | met | extracted core |
| quiescent_start_error | at most 50 mV | 0.06804 | 0.06804 | tt | 49.93 | met | extracted core |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 | tt | 10 | met | extracted core |
| linear_ac_amplifier_current | at most 2 mA | 0.00271 | 0.003739 | ff_cold | 1.996 | met | extracted core |
| stability_amplifier_current | at most 2 mA | 0.005531 | 0.009715 | ss_hot venv=2.4 | 1.99 | met | extracted core |
| output_impedance | at most 1.4 ohm | 0.9576 | 1.383 | ss_hot | 0.01676 | met | extracted core |
| sampler_range | -10 to 10 % | -0.7949 | 3.028 | ss_hot iout=-0.03 venv=2.4 | 6.972 | met | extracted core |
| sampler_step_overshoot | at most 25 % | 31.99 | 34.89 | ff_cold iout=0 venv=1.6 | -9.886 | missed | extracted core |
| sampler_step_settle | at most 25 ns | 14.6 | 19.35 | ss_hot iout=0 venv=0.8 | 5.649 | met | extracted core |
| falling_edge_dead_time | at most 2 ns | 0.5933 | 1.116 | ss_hot venv=2.4 | 0.884 | met | extracted core |
| sw_below_ground | at most 5 ns | 2.798 | 4.656 | ss_hot venv=2.4 | 0.3436 | met | extracted core |
| shoot_through | at most 1 mA | 2.41e-6 | 7.414e-06 | ss_hot venv=0.8 | 1 | met | extracted core |
| phase_margin_light_load | at least 45 deg | 49.83 | 47.9 | ff_cold rload=1000000000.0 venv=2.4 | 2.903 | met | extracted core |
| phase_margin_light_load_30ma | at least 45 deg | 33.39 | 29.24 | ff_cold iout=0.03 rload=1000000000.0 venv=0.8 | -15.76 | missed (stretch) | extracted core |
| sampler_ratio_error | -4 to 4 % | 3.874 | 3.874 | tt iout=-0.03, 3sigma of 30 samples | 0.1262 | met | extracted sampler |
| hysteresis_half_width | 126 to 232 uA | 169.1 | 168.5 | ss_cold | 42.5 | met | extracted comparator |
| hysteresis_center | -64 to 64 uA | 1.974 | 2.063 | ss_hot | 61.94 | met | extracted comparator |
| comparator_delay_tt | at most 4 ns | 3.65 | 3.65 | tt | 0.35 | met | extracted comparator |
| comparator_delay | at most 7 ns | 3.65 | 4.088 | ss_hot | 2.912 | met | extracted comparator |
| amplifier_phase_margin | at least 45 deg | 62.99 | 59 | ff_cold iout=0 rload=25 venv=1.6 | 14 | met | extracted amplifier |
| stage_falling_dead_time | at most 2 ns | 0.4768 | 0.788 | ss_hot | 1.212 | met | extracted switching stage |
| bias_startup | at most 10 us | 0 | 0.08406 | ss_cold ramp=1e-06 | 9.916 | met | extracted bias cell |
<!-- rows: end -->

Verdicts: signoff/babtrack.toml SIGNOFF OPEN (spec 45 of 46, open only
sampler_step_overshoot, which is listed). The planted faults were caught in
that run: comparator_bias_doubled failed model_switching_frequency_top
(4.32 MHz at ss_hot), standby_class_ab_unclamped failed standby_current
(88.5 uA at ff_cold), and one_sided_hysteresis failed switcher_share (91.0 % at
ss_hot). The configurations of the five cells gave SIGNOFF PASS (DRC with zero
errors, an LVS match of the layout and of the merged netlist, and each cell's
own rows), and runaway_vy_track was caught in the comparator's.

| Cell | Area | Devices simulated (Magic's flat extraction) | Picture |
|---|---|---|---|
| linear_amplifier | 273,420 um2 (of which 139,216 um2 of MIM) | 76 (905) | `doc/linear_amplifier.png` |
| switching_stage | 181,469 um2 | 38 (2035) | `doc/switching_stage.png` |
| current_sampler | 24,250 um2 | 67 (192) | `doc/current_sampler.png` |
| current_comparator | 4,202 um2 | 18 (54) | `doc/current_comparator.png` |
| bias_cell | 3,643 um2 | 21 (30) | `doc/bias_cell.png` |

The whole circuit's netlists hold 229 devices against a budget of 450. The
layout notes (`doc/layout_linear_amplifier.md`, `doc/layout_switching_stage.md`,
`doc/layout_bias_cell.md`) give what extraction does not show: the resistance
of the output and switch paths, the current densities, and the Kelvin tap
points for the replicas.

Some rows are met with little to spare: the sampler's 30-seed 3 sigma at tt
reads 3.87 % at -30 mA against 4 % (`doc/sampler_mismatch.md`), the output
impedance at 10 MHz 1.38 ohm against 1.4 ohm on ss_hot, and wake_overshoot
152.7 mV against 160 mV at ff_cold with 20 pF alone. The drawn amplifier's
wiring cost wake-up overshoot, and ngate's Miller capacitance went from 3.8 to
4.4 pF to win it back; the output impedance bounds it from above
(`doc/design_failures.md`).

The open items are in `signoff/pending`: the sampler's step overshoot, missed
after three recorded attempts (`doc/design_failures.md`), one crossed-corner case
(`doc/crossed_corners.md`), the stretch row phase_margin_light_load_30ma, and
the rc check of the replicas' Kelvin connection, which waits for the top
level. The standby figures, the split grounds and their decoupling are
described in `doc/datasheet.md` and `doc/grounds.md`.

### CI time

The run above took 2376 s of wall time (40 minutes) on 8 cores and 181
core-minutes of CPU (10,782 s user and 89 s system), as printed by `.ci/run`
at its end, against a bar of 200 core-minutes. The aim of 150 is missed since
the last three cells were drawn (141 core-minutes before). A second clean-clone
run, of 8f2a9ef (documents and open items changed since 5d7466a), gave the
same values and verdicts in 2323 s and 176 core-minutes. `.ci/run`
also prints the time of every bench from its run folders, and
`doc/cpu_time.md` keeps that table.

## Ports

| Port | Direction | Description |
|---|---|---|
| env | input | envelope, 0.8 to 2.4 V, from a 50 ohm source |
| en | input | standby control, avdd-domain CMOS level, high runs the modulator |
| out | output | modulated supply to the PA driver drain |
| sw | output | switching node to the off-chip inductor |
| avdd | supply | amplifier, sampler, comparator and bias cell, 3.0 to 3.6 V |
| pvdd | supply | switching stage and its drivers, same rail as avdd |
| vss | ground | amplifier, sampler, comparator and bias cell |
| pvss | ground | switching stage alone, joined to vss on the board |

## Use

The main job runs the modulator on the 16-tone high-PAPR envelope at the
typical corner and prints its figures (tracking error, delay and the start-up
guards). On a fresh clone it first draws and extracts the five cells that it
simulates (about seven minutes, most of it the switching stage's extraction):

    make papr

The tests of the project's own measurements and generators end with a line
`N passed, N failed`:

    make test

`make bench BENCH=ripple CORNER=ss_hot` runs any one bench at one corner, and
`make signoff` runs the whole sign-off of the modulator. `make layout` draws
the five cells with Magic from the scripts in `layout/` into
`build/layout/CELL.gds` and writes the project's extraction of each into
`build/merged/CELL.spice`, and `make model` compiles the Verilog-A model with
OpenVAF into `build/model/babtrack.osdi`.

Longer runs stay outside CI and are recorded in `doc/`: `make crossed` (each
block's shortest bench at the crossed corners), `make mismatch` (the sampler
with 300 seeds at every corner), `make model-corners` (model against
transistors at every corner), `make two-tone` (the two-tone envelope on the
transistors at tt) and `make plots` (the datasheet's simulations at tt and
their gnuplot pictures). `make datasheet` writes the tables of rows from the
last `signoff run` of the six configurations, and the model table from the
last `make model-corners`.

## Tools

The project needs these tools, which come with the machine image, together
with make, Tcl 8.6 and tcllib from Debian:

- `signoff`, the sign-off command. It runs every bench at every corner and
  mismatch sample, checks the drawn cells' DRC and LVS, and holds each figure
  to the specification. Its last line is the verdict, and only `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with OSDI, OpenVAF, Magic 8.3 and KLayout 0.30, and the IHP
  SG13G2 kit under `$PDK_ROOT`. The sampler's layout script adds one layer to its GDS with
  the klayout Python module (`$PYTHON_EXE`, else `python3`).

`make plots` also needs gnuplot from Debian's gnuplot-nox package, which CI
does not use.

`.ci/run` installs the Debian packages, rebuilds the generated envelope,
compiles the model, draws the two cells, runs `make test` and then `signoff run` on every configuration
in `signoff/`, one simulation a core, prints `signoff/pending`, and fails on
`SIGNOFF FAIL` or `SIGNOFF ERROR`. Its last line gives its wall time and the
user and system time of everything it ran.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level `babtrack.spice` with its decoupling |
| benches/ | the ngspice decks, the board file and the shared measure sections; `model/` holds the model bench's block decks |
| layout/ | Magic Tcl scripts of the five drawn cells, and the hierarchical extraction that the merge reads |
| model/ | the cycle-averaged Verilog-A model |
| scripts/ | Tcl measurements, the model bench and its parameter extraction, the envelope generator, the datasheet's table and plots (gnuplot), the layout renderer |
| signoff/ | the configurations, the copied locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | unit tests, `cases/` (our own inputs), `faults/` (planted faults) |
| doc/ | datasheet and its plots, model, design review, design notes (grounds, bench start, CPU time, extraction, layout notes of the drawn cells, ripple, crossed corners, two-tone spectrum), layout pictures |
