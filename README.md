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
commit 4c6ebba on 2026-12-21, with an empty HOME, on 8 cores. All five cells
(amplifier, sampler, comparator, switching stage and bias cell) are drawn, and
the whole circuit's configuration simulates the project's own extraction of
them (Magic, capacitance only, each transistor's fingers merged into one
device as the schematic draws it, `doc/extraction.md`). The sampler's own
configuration simulates signoff's flat extraction of the sampler with wire
resistance, because its ratio is set by milliohms in the replicas' leads. The wires between the blocks at the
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
| tracking_error | at most 3 % | 0.5076 | 0.6105 | ss_hot | 2.389 | met | extracted core |
| bandwidth | at least 10 MHz | 140.2 | 109.3 | ss_hot | 99.29 | met | extracted core |
| ripple | at most 60 mV | 41.84 | 41.85 | ss_hot venv=1.6 | 18.15 | met | extracted core |
| efficiency | at least 45 % | 70.87 | 68.82 | ff_cold | 23.82 | met | extracted core |
| quiescent_current | at most 8 mA | 7.078 | 7.078 | tt | 0.9215 | met | extracted core |
| sampler_ratio_error | -4 to 4 % | -2.284 | -2.284 | tt iout=-0.03, 3sigma of 30 samples | 1.716 | met | extracted core |
| model_agreement | -0.5 to 0.5 % | 0.0164 | 0.0164 | tt | 0.4836 | met | model, block runs on the extracted core |
| bandwidth_stretch | at least 20 MHz | 140.2 | 109.3 | ss_hot | 89.29 | met (stretch) | extracted core |
| efficiency_stretch | at least 60 % | 70.87 | 70.87 | tt | 10.87 | met (stretch) | extracted core |
| papr_tracking | at most 3 % | 0.5733 | 0.5733 | tt | 2.427 | met | extracted core |
| switcher_share | at least 95 % | 98.07 | 96.68 | ss_hot venv=1.6 | 1.679 | met | extracted core |
| switching_frequency | 5 to 20 MHz | 9.519 | 5.649 | ss_hot venv=2.4 | 0.649 | met | extracted core |
| phase_margin | at least 45 deg | 59.96 | 57.6 | ff_cold venv=2.4 | 12.6 | met | extracted core |
| startup | at most 10 us | 0 | 0.08406 | ss_cold ramp=1e-06 | 9.916 | met | extracted core |
| ripple_ss_hot_high_supply | at most 60 mV | not run | 45.55 | ss_hot vdd=3.6 venv=1.6 | 14.45 | met | extracted core |
| ripple_bond_wires | at most 60 mV | 42.17 | 44.2 | ff_cold venv=1.6 | 15.8 | met | extracted core |
| standby_current | at most 10 uA | 0.02216 | 0.03822 | ss_hot awake=0 | 9.962 | met | extracted core |
| standby_drift | at most 5 % | 2.29 | 2.763 | ss_cold awake=0 | 2.237 | met | extracted core |
| wake_time | at most 2 us | 0.1862 | 0.9452 | ss_hot awake=1 rload=25 | 1.055 | met | extracted core |
| wake_overshoot | at most 160 mV | 135.8 | 143.8 | ff_cold awake=1 rload=1000000000.0 | 16.23 | met | extracted core |
| sleep_time | at most 1 us | 0.5557 | 0.6321 | ff_cold awake=1 rload=25 | 0.3679 | met | extracted core |
| sleep_undershoot | at least -300 mV | -62.16 | -84.44 | ss_cold awake=1 rload=1000000000.0 | 215.6 | met | extracted core |
| standby_shoot_through | at most 1 mA | 8.755e-6 | 0.0003387 | ff_cold awake=1 rload=1000000000.0 | 0.9997 | met | extracted core |
| model_tracking_error | at most 3 % | 0.5257 | 0.6783 | ss_hot | 2.322 | met | model, block runs on the extracted core |
| model_efficiency | at least 45 % | 70.97 | 67.81 | ff_cold | 22.81 | met | model, block runs on the extracted core |
| model_switching_frequency_bottom | 5 to 20 MHz | 10.79 | 9.97 | ss_hot | 4.97 | met | model, block runs on the extracted core |
| model_switching_frequency_top | 5 to 20 MHz | 10.14 | 6.163 | ss_hot | 1.163 | met | model, block runs on the extracted core |
| model_switching_frequency_peak | at most 20 MHz | 13.99 | 15.19 | ff_cold | 4.815 | met | model, block runs on the extracted core |
| model_ripple_estimate | 0.67 to 1.5 | 1.032 | 1.032 | tt | 0.362 | met | model, block runs on the extracted core |
| tracking_start_bias | at least 5 uA | 19.94 | 15.39 | ss_cold | 10.39 | met | extracted core |
| tracking_start_error | at most 50 mV | 4.452 | 10.31 | ss_cold | 39.69 | met | extracted core |
| papr_start_bias | at least 5 uA | 19.94 | 19.94 | tt | 14.94 | met | extracted core |
| papr_start_error | at most 50 mV | 5.147 | 5.147 | tt | 44.85 | met | extracted core |
| ripple_start_bias | at least 5 uA | 19.94 | 15.39 | ss_cold venv=2.4 | 10.39 | met | extracted core |
| ripple_start_error | at most 50 mV | 4.429 | 11.04 | ss_hot venv=1.6 | 38.96 | met | extracted core |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 | tt | 14.94 | met | extracted core |
| quiescent_start_error | at most 50 mV | 0.06804 | 0.06804 | tt | 49.93 | met | extracted core |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 | tt | 10 | met | extracted core |
| linear_ac_amplifier_current | at most 2 mA | 0.00271 | 0.003739 | ff_cold | 1.996 | met | extracted core |
| stability_amplifier_current | at most 2 mA | 0.005531 | 0.009715 | ss_hot venv=2.4 | 1.99 | met | extracted core |
| output_impedance | at most 1.4 ohm | 0.9655 | 1.394 | ss_hot | 0.00599 | met | extracted core |
| sampler_range | -10 to 10 % | -0.6573 | 3.091 | ss_hot iout=-0.03 venv=2.4 | 6.909 | met | extracted core |
| sampler_step_overshoot | at most 25 % | 7.647 | 10.16 | ss_hot iout=0 venv=0.8 | 14.84 | met | extracted core |
| sampler_step_settle | at most 25 ns | 17.96 | 22.44 | ss_hot iout=0 venv=0.8 | 2.563 | met | extracted core |
| falling_edge_dead_time | at most 2 ns | 0.6206 | 1.119 | ss_hot venv=2.4 | 0.8811 | met | extracted core |
| sw_below_ground | at most 5 ns | 2.835 | 4.615 | ss_hot venv=2.4 | 0.385 | met | extracted core |
| shoot_through | at most 1 mA | 2.417e-6 | 7.46e-06 | ss_hot venv=0.8 | 1 | met | extracted core |
| phase_margin_light_load | at least 45 deg | 49.7 | 47.72 | ff_cold rload=1000000000.0 venv=2.4 | 2.725 | met | extracted core |
| phase_margin_light_load_30ma | at least 45 deg | 33.18 | 29.07 | ff_cold iout=0.03 rload=1000000000.0 venv=0.8 | -15.93 | missed (stretch) | extracted core |
| sampler_ratio_error | -4 to 4 % | -2.312 | -2.312 | tt iout=-0.03, 3sigma of 30 samples | 1.688 | met | extracted sampler |
| hysteresis_half_width | 126 to 232 uA | 169.1 | 168.5 | ss_cold | 42.5 | met | extracted comparator |
| hysteresis_center | -64 to 64 uA | 1.974 | 2.063 | ss_hot | 61.94 | met | extracted comparator |
| comparator_delay_tt | at most 4 ns | 3.65 | 3.65 | tt | 0.35 | met | extracted comparator |
| comparator_delay | at most 7 ns | 3.65 | 4.088 | ss_hot | 2.912 | met | extracted comparator |
| amplifier_phase_margin | at least 45 deg | 62.9 | 58.89 | ff_cold iout=0 rload=25 venv=1.6 | 13.89 | met | extracted amplifier |
| stage_falling_dead_time | at most 2 ns | 0.4768 | 0.788 | ss_hot | 1.212 | met | extracted switching stage |
| bias_startup | at most 10 us | 0 | 0.08406 | ss_cold ramp=1e-06 | 9.916 | met | extracted bias cell |
<!-- rows: end -->

Verdicts: all six configurations gave SIGNOFF PASS. signoff/babtrack.toml met
46 of 46 spec items, and the stretch row phase_margin_light_load_30ma is
printed as missed (29.1 deg). The planted faults were caught in that run:
comparator_bias_doubled failed model_switching_frequency_top (3.97 MHz at
ss_hot) and standby_class_ab_unclamped failed standby_current (88.6 uA at
ff_cold) in the whole circuit's configuration, and one_sided_hysteresis failed
hysteresis_center (-80.5 uA at ff_cold) and runaway_vy_track
comparator_delay_tt (4.32 ns) in the comparator's. The five cells' own
configurations had DRC with zero errors, an LVS match of the layout (and of
the merged netlist where one is simulated) and their own rows.

| Cell | Area | Devices simulated (Magic's flat extraction) | Picture |
|---|---|---|---|
| linear_amplifier | 273,420 um2 (of which 139,216 um2 of MIM) | 76 (905) | `doc/linear_amplifier.png` |
| switching_stage | 181,469 um2 | 38 (2035) | `doc/switching_stage.png` |
| current_sampler | 33,346 um2 | 83 (288) | `doc/current_sampler.png` |
| current_comparator | 4,202 um2 | 18 (54) | `doc/current_comparator.png` |
| bias_cell | 3,643 um2 | 21 (30) | `doc/bias_cell.png` |

The whole circuit's netlists hold 245 devices against a budget of 450. The
layout notes (`doc/layout_linear_amplifier.md`, `doc/layout_switching_stage.md`,
`doc/layout_bias_cell.md`, `doc/layout_current_sampler.md`) give what
extraction does not show, or shows only with resistance: the resistance of
the output, switch and replica paths, the current densities, and the Kelvin
tap points for the replicas. The sampler's design notes
(`doc/current_sampler.md`) give its drain hold and headroom.

Some rows are met with little to spare: the output impedance at 10 MHz reads
1.394 ohm against 1.4 ohm on ss_hot, which bounds how large the replicas can
grow and how much Miller capacitance ngate can take (`doc/design_failures.md`),
the switching frequency 5.65 MHz against 5 MHz at ss_hot and 2.4 V, since the
sampler's output filter added about 2 ns of loop delay, and the sampler's
settling 22.4 ns against 25 ns. The sampler's 30-seed 3 sigma at tt reads
2.28 % (whole circuit) and 2.31 % (its own configuration, with resistance)
against 4 % (`doc/sampler_mismatch.md`).

The open items are in `signoff/pending`: one crossed-corner case
(`doc/crossed_corners.md`), the stretch row phase_margin_light_load_30ma, the
Kelvin connection of the replicas' sources to the output pair's straps, which
waits for the top level, the Miller capacitor's place in the switching stage,
and the switches' voltage stress (about 5.2 V from gate to drain of the PMOS
switch at each falling edge against a 3.3 V gate rating (ripple runs read at
review), and more than the highest supply on the NMOS switch and the sw sense
device at wake-up and sleep with 20 pF alone; the datasheet's open items). The
standby figures, the split grounds and their decoupling are described in
`doc/datasheet.md` and `doc/grounds.md`.

### CI time

The run above took 1863 s of wall time (31 minutes) on 8 cores and 120
core-minutes of CPU (7,157 s user and 62 s system), as printed by `.ci/run`
at its end, against a bar of 200 core-minutes and an aim of 150. It shared
the machine with a 300-seed sampler run on two cores, which stretched its wall
time but not its own CPU time. `.ci/run` also prints the time of every bench
from its run folders, and `doc/cpu_time.md` keeps that table.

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
compiles the model, draws the five cells, runs `make test` and then `signoff run` on every configuration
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
