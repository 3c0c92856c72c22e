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
commit CI_COMMIT, with an empty HOME, on 8 cores. The sampler and the
comparator are drawn, and every configuration simulates their extracted
netlists (Magic, capacitance only). The amplifier, switching stage and bias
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
| tracking_error | at most 3 % | 0.5441 | 0.6442 | ss_hot | 2.356 | met | schematic with the drawn core |
| bandwidth | at least 10 MHz | 145 | 100.1 | ss_hot | 90.1 | met | schematic with the drawn core |
| ripple | at most 60 mV | 40.76 | 41.12 | ff_cold venv=1.6 | 18.88 | met | schematic with the drawn core |
| efficiency | at least 45 % | 71.34 | 68.54 | ff_cold | 23.54 | met | schematic with the drawn core |
| quiescent_current | at most 8 mA | 6.608 | 6.608 | tt | 1.392 | met | schematic with the drawn core |
| sampler_ratio_error | -4 to 4 % | 3.261 | 3.261 | tt iout=-0.03, 3sigma of 30 samples | 0.7389 | met | schematic with the drawn core |
| model_agreement | -0.5 to 0.5 % | 0.0122 | 0.0122 | tt | 0.4878 | met | model, block runs on the schematic with the drawn core |
| bandwidth_stretch | at least 20 MHz | 145 | 100.1 | ss_hot | 80.1 | met (stretch) | schematic with the drawn core |
| efficiency_stretch | at least 60 % | 71.34 | 71.34 | tt | 11.34 | met (stretch) | schematic with the drawn core |
| papr_tracking | at most 3 % | 0.6041 | 0.6041 | tt | 2.396 | met | schematic with the drawn core |
| switcher_share | at least 95 % | 98.53 | 97.46 | ss_hot venv=1.6 | 2.46 | met | schematic with the drawn core |
| switching_frequency | 5 to 20 MHz | 16.25 | 6.362 | ss_hot venv=2.4 | 1.362 | met | schematic with the drawn core |
| phase_margin | at least 45 deg | 64.56 | 60.55 | ff_cold venv=2.4 | 15.55 | met | schematic with the drawn core |
| startup | at most 10 us | 0 | 0 | tt ramp=1e-06 | 10 | met | schematic with the drawn core |
| ripple_ss_hot_high_supply | at most 60 mV | not run | 44.02 | ss_hot vdd=3.6 venv=1.6 | 15.98 | met | schematic with the drawn core |
| model_tracking_error | at most 3 % | 0.5563 | 0.7213 | ss_hot | 2.279 | met | model, block runs on the schematic with the drawn core |
| model_efficiency | at least 45 % | 71.55 | 68.21 | ff_cold | 23.21 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_bottom | 5 to 20 MHz | 12.27 | 13.92 | ss_cold | 6.076 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_top | 5 to 20 MHz | 12.08 | 7.094 | ss_hot | 2.094 | met | model, block runs on the schematic with the drawn core |
| model_switching_frequency_peak | at most 20 MHz | 16.62 | 17.96 | ff_cold | 2.035 | met | model, block runs on the schematic with the drawn core |
| model_ripple_estimate | 0.67 to 1.5 | 1.019 | 0.883 | ss_cold | 0.213 | met | model, block runs on the schematic with the drawn core |
| tracking_start_bias | at least 5 uA | 19.93 | 15.4 | ss_cold | 10.4 | met | schematic with the drawn core |
| tracking_start_error | at most 50 mV | 10.47 | 10.47 | tt | 39.53 | met | schematic with the drawn core |
| papr_start_bias | at least 5 uA | 19.96 | 19.96 | tt | 14.96 | met | schematic with the drawn core |
| papr_start_error | at most 50 mV | 10.18 | 10.18 | tt | 39.82 | met | schematic with the drawn core |
| ripple_start_bias | at least 5 uA | 19.93 | 15.39 | ss_cold venv=2.4 | 10.39 | met | schematic with the drawn core |
| ripple_start_error | at most 50 mV | 13.78 | 17.94 | ss_hot venv=0.8 | 32.06 | met | schematic with the drawn core |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 | tt | 14.94 | met | schematic with the drawn core |
| quiescent_start_error | at most 50 mV | 0.06805 | 0.06805 | tt | 49.93 | met | schematic with the drawn core |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 | tt | 10 | met | schematic with the drawn core |
| linear_ac_amplifier_current | at most 2 mA | 0.002711 | 0.00374 | ff_cold | 1.996 | met | schematic with the drawn core |
| stability_amplifier_current | at most 2 mA | 0.003691 | 0.007437 | ss_hot venv=2.4 | 1.993 | met | schematic with the drawn core |
| output_impedance | at most 1.4 ohm | 0.9524 | 1.359 | ss_hot | 0.04115 | met | schematic with the drawn core |
| sampler_range | -10 to 10 % | -0.7813 | 2.932 | ss_hot iout=-0.03 venv=2.4 | 7.068 | met | schematic with the drawn core |
| sampler_step_overshoot | at most 25 % | 32.09 | 34.69 | ff_cold iout=0 venv=1.6 | -9.689 | missed | schematic with the drawn core |
| sampler_step_settle | at most 25 ns | 15.25 | 21.21 | ss_hot iout=0 venv=2.4 | 3.785 | met | schematic with the drawn core |
| falling_edge_dead_time | at most 2 ns | 0.5029 | 0.9962 | ss_hot venv=2.4 | 1.004 | met | schematic with the drawn core |
| sw_below_ground | at most 5 ns | 2.584 | 4.34 | ss_hot venv=2.4 | 0.6597 | met | schematic with the drawn core |
| shoot_through | at most 1 mA | 1.919e-6 | 6.332e-06 | ss_hot venv=0.8 | 1 | met | schematic with the drawn core |
| phase_margin_light_load | at least 45 deg | 53.3 | 48.4 | ff_cold rload=1000000000.0 venv=2.4 | 3.402 | met | schematic with the drawn core |
| phase_margin_light_load_30ma | at least 45 deg | 32.8 | 28.42 | ff_cold iout=0.03 rload=1000000000.0 venv=0.8 | -16.58 | missed (stretch) | schematic with the drawn core |
| sampler_ratio_error | -4 to 4 % | 3.261 | 3.261 | tt iout=-0.03, 3sigma of 30 samples | 0.7389 | met | extracted sampler |
| hysteresis_half_width | 126 to 232 uA | 169.1 | 168.5 | ss_cold | 42.5 | met | extracted comparator |
| hysteresis_center | -64 to 64 uA | 1.976 | 2.067 | ss_hot | 61.93 | met | extracted comparator |
| comparator_delay_tt | at most 4 ns | 3.64 | 3.64 | tt | 0.36 | met | extracted comparator |
| comparator_delay | at most 7 ns | 3.64 | 4.075 | ss_hot | 2.925 | met | extracted comparator |
<!-- rows: end -->

CI_VERDICTS

The open items are in `signoff/pending`: the sampler's step overshoot, missed
after three recorded attempts (`doc/design_failures.md`), one crossed-corner case
(`doc/crossed_corners.md`), the stretch row phase_margin_light_load_30ma, and
the three blocks still to be drawn. The standby figures, the split grounds
and their decoupling are described in `doc/datasheet.md` and `doc/grounds.md`.

### CI time

CI_TIME
The CPU time of each bench, before and after the benches were shortened, is
in `doc/cpu_time.md`.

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
| doc/ | datasheet and its plots, model, design review, design notes (grounds, bench start, CPU time, ripple, crossed corners, two-tone spectrum), layout pictures |
