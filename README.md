# babtrack

babtrack is a hybrid envelope-tracking supply modulator IP for IHP SG13G2,
built from sg13_hv devices. It drives the drain of the PA driver in a 2 GHz
transmitter from a 3.0 to 3.6 V supply, between -20 and 85 C, into 25 ohm in
parallel with 20 pF. A class-AB linear amplifier in unity gain sets the output
from the envelope. Replicas of its output pair copy the amplifier's output
current, scaled by 1/50, into a hysteretic current comparator, which drives
the power switches directly. The PMOS replica is 1:50, and the NMOS replica
is 1:25 with a 2:1 fold, which halves its mismatch variance. The switcher carries the slow, large part of the load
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
commit 7d595b8 on 2026-12-21, with an empty HOME, on 8 cores. The sampler and the
comparator are drawn, and every configuration simulates the project's own
extraction of them (Magic, capacitance only, each transistor's fingers merged
into one device as the schematic draws it, `doc/extraction.md`). The amplifier, switching stage and bias
cell are still schematics with estimated wire loads, and so are the wires
between the blocks at the top level, so a whole-circuit row is judged on the
extracted sampler and comparator with the rest on its schematic. The model
rows judge the cycle-averaged Verilog-A model, whose parameters come from
block runs of the same netlists at each corner (`doc/model.md`). The corners
are tt, ss_cold, ss_hot and ff_cold of the locked limits, and the sampler's
mismatch row uses 30 fixed seeds at tt.

The table lists the locked rows first (`signoff/babtrack.limits.toml`), then
the project's own rows of `signoff/babtrack.toml`, then the rows of the two
drawn cells' configurations. tt is the worst figure at tt over the row's
levels and currents, Worst is the worst over every corner, and Margin is its
distance to the nearer bar in the row's unit, negative where the bar is
missed. `make datasheet` writes it, and the same table in
`doc/datasheet.md`, from the run's values.

<!-- rows: written by scripts/datasheet_rows.tcl, do not edit by hand -->
| Row | Limit | tt | Worst | Where | Margin | Status | From |
|---|---|---|---|---|---|---|---|
| tracking_error | at most 3 % | 0.5419 | 0.6411 | ss_hot | 2.359 | met | schematic with the drawn core |
| bandwidth | at least 10 MHz | 141.5 | 110.4 | ss_hot | 100.4 | met | schematic with the drawn core |
| ripple | at most 60 mV | 41.18 | 41.61 | ss_hot venv=1.6 | 18.39 | met | schematic with the drawn core |
| efficiency | at least 45 % | 71.25 | 68.07 | ff_cold | 23.07 | met | schematic with the drawn core |
| quiescent_current | at most 8 mA | 6.621 | 6.621 | tt | 1.379 | met | schematic with the drawn core |
| sampler_ratio_error | -4 to 4 % | 3.874 | 3.874 | tt iout=-0.03, 3sigma of 30 samples | 0.1259 | met | schematic with the drawn core |
| model_agreement | -0.5 to 0.5 % | 0.0093 | 0.0093 | tt | 0.4907 | met | model, block runs on the schematic with the drawn core |
| bandwidth_stretch | at least 20 MHz | 141.5 | 110.4 | ss_hot | 90.43 | met (stretch) | schematic with the drawn core |
| efficiency_stretch | at least 60 % | 71.25 | 71.25 | tt | 11.25 | met (stretch) | schematic with the drawn core |
| papr_tracking | at most 3 % | 0.6033 | 0.6033 | tt | 2.397 | met | schematic with the drawn core |
| switcher_share | at least 95 % | 98.47 | 97.38 | ss_hot venv=1.6 | 2.38 | met | schematic with the drawn core |
| switching_frequency | 5 to 20 MHz | 16.25 | 6.365 | ss_hot venv=2.4 | 1.365 | met | schematic with the drawn core |
| phase_margin | at least 45 deg | 59.83 | 57.83 | ff_cold venv=2.4 | 12.83 | met | schematic with the drawn core |
| startup | at most 10 us | 0 | 0 | tt ramp=1e-06 | 10 | met | schematic with the drawn core |
| ripple_ss_hot_high_supply | at most 60 mV | not run | 45.25 | ss_hot vdd=3.6 venv=1.6 | 14.75 | met | schematic with the drawn core |
| ripple_bond_wires | at most 60 mV | 40.39 | 42.13 | ff_cold venv=1.6 | 17.87 | met | schematic with the drawn core |
| standby_current | at most 10 uA | 0.01106 | 0.03023 | ff_cold awake=0 | 9.97 | met | schematic with the drawn core |
| standby_drift | at most 5 % | 1.871 | 3.242 | ss_cold awake=0 | 1.758 | met | schematic with the drawn core |
| wake_time | at most 2 us | 0.1151 | 0.9337 | ss_hot awake=1 rload=25 | 1.066 | met | schematic with the drawn core |
| wake_overshoot | at most 160 mV | 149.2 | 158.8 | ff_cold awake=1 rload=1000000000.0 | 1.195 | met | schematic with the drawn core |
| sleep_time | at most 1 us | 0.5614 | 0.6059 | ff_cold awake=1 rload=25 | 0.3941 | met | schematic with the drawn core |
| sleep_undershoot | at least -300 mV | -3.409 | -101 | ss_cold awake=1 rload=1000000000.0 | 199 | met | schematic with the drawn core |
| standby_shoot_through | at most 1 mA | 0.00296 | 0.00296 | tt awake=1 rload=1000000000.0 | 0.997 | met | schematic with the drawn core |
| model_tracking_error | at most 3 % | 0.5511 | 0.7012 | ss_hot | 2.299 | met | model, block runs on the schematic with the drawn core |
| model_efficiency | at least 45 % | 71.48 | 68.14 | ff_cold | 23.14 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_bottom | 5 to 20 MHz | 12.26 | 13.93 | ss_cold | 6.07 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_top | 5 to 20 MHz | 12.02 | 7.054 | ss_hot | 2.054 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_peak | at most 20 MHz | 16.6 | 17.93 | ff_cold | 2.075 | met | model, block runs on the schematic with the drawn core |
| model_ripple_estimate | 0.67 to 1.5 | 1.022 | 1.022 | tt | 0.352 | met | model, block runs on the schematic with the drawn core |
| tracking_start_bias | at least 5 uA | 19.93 | 15.39 | ss_cold | 10.39 | met | schematic with the drawn core |
| tracking_start_error | at most 50 mV | 8.765 | 9.022 | ss_hot | 40.98 | met | schematic with the drawn core |
| papr_start_bias | at least 5 uA | 19.92 | 19.92 | tt | 14.92 | met | schematic with the drawn core |
| papr_start_error | at most 50 mV | 7.032 | 7.032 | tt | 42.97 | met | schematic with the drawn core |
| ripple_start_bias | at least 5 uA | 19.93 | 15.39 | ss_cold venv=1.6 | 10.39 | met | schematic with the drawn core |
| ripple_start_error | at most 50 mV | 9.423 | 24.95 | ss_hot venv=2.4 | 25.05 | met | schematic with the drawn core |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 | tt | 14.94 | met | schematic with the drawn core |
| quiescent_start_error | at most 50 mV | 0.06805 | 0.06805 | tt | 49.93 | met | schematic with the drawn core |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 | tt | 10 | met | schematic with the drawn core |
| linear_ac_amplifier_current | at most 2 mA | 0.002711 | 0.00374 | ff_cold | 1.996 | met | schematic with the drawn core |
| stability_amplifier_current | at most 2 mA | 0.005531 | 0.009714 | ss_hot venv=2.4 | 1.99 | met | schematic with the drawn core |
| output_impedance | at most 1.4 ohm | 0.9535 | 1.357 | ss_hot | 0.04264 | met | schematic with the drawn core |
| sampler_range | -10 to 10 % | -0.7949 | 3.029 | ss_hot iout=-0.03 venv=2.4 | 6.971 | met | schematic with the drawn core |
| sampler_step_overshoot | at most 25 % | 31.89 | 34.95 | ff_cold iout=0 venv=1.6 | -9.955 | missed | schematic with the drawn core |
| sampler_step_settle | at most 25 ns | 14.64 | 19.34 | ss_hot iout=0 venv=0.8 | 5.661 | met | schematic with the drawn core |
| falling_edge_dead_time | at most 2 ns | 0.5802 | 1.092 | ss_hot venv=2.4 | 0.9078 | met | schematic with the drawn core |
| sw_below_ground | at most 5 ns | 2.681 | 4.427 | ss_hot venv=2.4 | 0.5728 | met | schematic with the drawn core |
| shoot_through | at most 1 mA | 1.915e-6 | 6.331e-06 | ss_hot venv=0.8 | 1 | met | schematic with the drawn core |
| phase_margin_light_load | at least 45 deg | 49.78 | 47.75 | ff_cold rload=1000000000.0 venv=2.4 | 2.753 | met | schematic with the drawn core |
| phase_margin_light_load_30ma | at least 45 deg | 32.4 | 28.57 | ff_cold iout=0.03 rload=1000000000.0 venv=0.8 | -16.43 | missed (stretch) | schematic with the drawn core |
| sampler_ratio_error | -4 to 4 % | 3.874 | 3.874 | tt iout=-0.03, 3sigma of 30 samples | 0.1262 | met | extracted sampler |
| hysteresis_half_width | 126 to 232 uA | 169.1 | 168.5 | ss_cold | 42.5 | met | extracted comparator |
| hysteresis_center | -64 to 64 uA | 1.974 | 2.063 | ss_hot | 61.94 | met | extracted comparator |
| comparator_delay_tt | at most 4 ns | 3.65 | 3.65 | tt | 0.35 | met | extracted comparator |
| comparator_delay | at most 7 ns | 3.65 | 4.088 | ss_hot | 2.912 | met | extracted comparator |
<!-- rows: end -->

Verdicts: signoff/babtrack.toml SIGNOFF OPEN (spec 45 of 46, open only
sampler_step_overshoot, which is listed). The planted faults were caught in
that run: comparator_bias_doubled failed model_switching_frequency_top
(4.32 MHz at ss_hot), standby_class_ab_unclamped failed standby_current
(62.2 uA at ff_cold), and one_sided_hysteresis failed switcher_share (91.3 % at
ss_hot). signoff/current_sampler.toml and
signoff/current_comparator.toml gave SIGNOFF PASS (DRC with zero errors and an
LVS match, runaway_vy_track caught). The
drawn sampler is 24,250 um2 and the comparator, with its standby devices,
4,202 um2 (`doc/current_sampler.png`, `doc/current_comparator.png`).

The sampler's ratio row is met with little to spare: its 30-seed 3 sigma at
tt reads 3.87 % at -30 mA against 4 %, since the extracted transistors draw
their mismatch once per schematic instance, as the schematic does
(`doc/sampler_mismatch.md`). wake_overshoot reads 158.7 mV against 160 mV at
ff_cold with 20 pF alone.

The open items are in `signoff/pending`: the sampler's step overshoot, missed
after three recorded attempts (`doc/design_failures.md`), one crossed-corner case
(`doc/crossed_corners.md`), the stretch row phase_margin_light_load_30ma, and
the three blocks still to be drawn. The standby figures, the split grounds
and their decoupling are described in `doc/datasheet.md` and `doc/grounds.md`.

### CI time

The run above took 1460 s of wall time (24 minutes) on 8 cores and 141
core-minutes of CPU (8,420 s user and 60 s system), as printed by `.ci/run`
at its end, against a bar of 200 core-minutes and an aim of 150. `.ci/run`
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
guards). On a fresh clone it draws the two cells that it simulates first:

    make papr

The tests of the project's own measurements and generators end with a line
`N passed, N failed`:

    make test

`make bench BENCH=ripple CORNER=ss_hot` runs any one bench at one corner, and
`make signoff` runs the whole sign-off of the modulator. `make layout` draws
the sampler and the comparator with Magic from the scripts in `layout/` into
`build/layout/CELL.gds`, and `make model` compiles the Verilog-A model with
OpenVAF into `build/model/babtrack.osdi`.

Longer runs stay outside CI and are recorded in `doc/`: `make crossed` (each
block's shortest bench at the crossed corners), `make mismatch` (the sampler
with 300 seeds at every corner), `make model-corners` (model against
transistors at every corner), `make two-tone` (the two-tone envelope on the
transistors at tt) and `make plots` (the datasheet's simulations at tt and
their gnuplot pictures). `make datasheet` writes the tables of rows from the
last `signoff run` of the three configurations, and the model table from the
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
| layout/ | Magic Tcl scripts of the drawn sampler and comparator |
| model/ | the cycle-averaged Verilog-A model |
| scripts/ | Tcl measurements, the model bench and its parameter extraction, the envelope generator, the datasheet's table and plots (gnuplot), the layout renderer |
| signoff/ | the configurations, the copied locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | unit tests, `cases/` (our own inputs), `faults/` (planted faults) |
| doc/ | datasheet and its plots, model, design review, design notes (grounds, bench start, CPU time, extraction, ripple, crossed corners, two-tone spectrum), layout pictures |
