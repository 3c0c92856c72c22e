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
commit c26a887 on 2026-12-20, with an empty HOME, which took 28 minutes (1709 s) on
8 cores (the three configurations side by side; see "CI time" below). The
sampler and the comparator are drawn, and every configuration simulates their
extracted netlists (Magic, capacitance only). The amplifier, switching stage
and bias cell are still schematic, with estimated wire loads, and so are the
wires between the blocks at the top level. A whole-circuit row is therefore
judged on the extracted core with the rest on its schematic. The model rows
judge the cycle-averaged Verilog-A model, whose parameters come from block
runs of the same netlists at each corner (`doc/model.md`). The corners are
tt, ss_cold, ss_hot and ff_cold of the locked limits, and the sampler's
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

Verdicts: signoff/babtrack.toml SIGNOFF OPEN (spec 37 of 38, open only
sampler_step_overshoot, which is listed), signoff/current_sampler.toml and
signoff/current_comparator.toml SIGNOFF PASS (DRC with zero errors and an
LVS match). The drawn sampler is 24,250 um2 and the comparator 3,739 um2
(`doc/current_sampler.png`, `doc/current_comparator.png`).

The three planted faults were caught in that run. comparator_bias_doubled
(the bias cell's comparator mirror drawn at twice its width) failed
model_switching_frequency_top at 4.34 MHz at ss_hot, where the model bench
read the doubled hysteresis from its comparator block run.
one_sided_hysteresis failed switcher_share (91.3 % at ss_hot) on the extracted
comparator, and runaway_vy_track failed comparator_delay_tt (4.32 ns at tt).

The model agrees with the transistors within 0.11 % of swing at every
corner (0.012 % at tt, where the row is locked), and its ripple estimate is
0.88 to 1.04 times the transistors' ripple on the same sine
(`doc/datasheet.md`, "Model against transistors"). The model's two-tone
products are at -95.7 dBc at tt, below the floor of the transistors' own
two-tone record (`doc/two_tone.md`).

`signoff run --release` on each configuration (`doc/release.md`) gave SIGNOFF
PASS for the sampler and the comparator and SIGNOFF FAIL for the whole
circuit, on sampler_step_overshoot alone, which has no out_of_reach entry.

The open items are in `signoff/pending`. The sampler's step overshoot is
still missed after three recorded attempts (`doc/design_failures.md`), two
crossed-corner cases are listed (`doc/crossed_corners.md`), and the stretch
row phase_margin_light_load_30ma is missed. The ripple terms at each corner
are in `doc/ripple.md`.

### Margin aims

Aims for the worst corner, set before the core was drawn. They do not gate
CI. Figures from the same run, except the 300-seed sampler bands, which come
from `make mismatch` (`doc/sampler_mismatch.md`).

| Figure | Aim | Worst corner now | Status |
|---|---|---|---|
| sampler_ratio_error, 3 sigma | within +-3 % at both currents | 3.26 % (tt, 30 seeds); 300 seeds: 2.92 % at tt, 2.90 % at ss_cold, 2.44 % at ss_hot, -3.11 to 3.46 % at ff_cold (-30 mA) | met at tt, ss_cold and ss_hot; missed at ff_cold after three attempts |
| ripple at 1.6 V | at most 50 mV | 41.1 mV (ff_cold) | met |
| ripple at 0.8 and 2.4 V (reported) | | 44.4 mV at 0.8 V, 50.0 mV at 2.4 V (both ss_cold) | reported |
| phase_margin | at least 52 deg | 60.5 deg (ff_cold, 2.4 V) | met |
| switching_frequency, low end | at least 5.75 MHz | 6.36 MHz (ss_hot, 2.4 V) | met |
| sampler_step_overshoot | at most 25 % | 34.7 % (ff_cold, 0 mA, 1.6 V) | missed after three attempts, listed |

### CI time

The run above took 28 minutes (1709 s) on 8 cores, against an aim of 30
minutes: 1325 s for the spec stage of signoff/babtrack.toml and 358 s for its
two planted faults. The run of 8d1a5d8, with the same values and the whole
circuit's configuration at four runs a core, took 1756 s (1331 s and 402 s).
The last clean-clone run, of 8179616, whose changes after c26a887 are a
review of Tcl helpers and notes, gave the same values in every
configuration and passed, but took 32 minutes (1934 s: 1526 s and 387 s), over
the aim. Its runs were slower across the board (the tracking run at tt took
1234 s against 1090 s in the run of 8d1a5d8, with the same runs beside it), so the
machine's speed moves the total by more than 10 %, and 30 minutes is not held
with margin. The next lever is the model bench's transistor run, 260 s of
one core at each corner, which the locked row needs at tt only.
Every whole-circuit transient simulates about 340 transistors, more than half
of them the sampler's extracted fingers, and its time step is set by the
switching edges. The spec stage's time is the simulators' total work over 8
cores, apart from a tail in which the longest run finishes alone (below).

- The model bench adds about 6 minutes of one core at each corner: its block
  runs take about 100 s and its transistor run on the sine (2.6 us) about
  260 s. Its planted fault reruns it at every corner beside the other
  fault's four ripple runs, within the same 400 s.
- The benches end where their figures are read. The circuit repeats itself
  from 1.5 us on, so the ripple bench reads three periods from 1.5 us and
  ends at 2.35 us, the sampler bench reads 1.5 to 2 us, and the step bench
  steps at 1.5 us. The tracking bench reads two envelope periods, 2 to 3 us
  (four before). Each change gave the same figures: the sampler's 30-seed
  row, its range row and the 36 step runs to every printed digit, and the
  tracking error at every corner within 0.001 % from the saved waveforms of
  the run of 0d8ba97 (the efficiency at tt moved from 71.32 to 71.34 %).
- In the run of 8d1a5d8 the high-PAPR run, the longest single run, started
  93 s after the others, because the configuration's pool of 32 filled with
  the sampler's 30 seeds first, and it ran alone for its last 120 s. The
  configuration now keeps eight runs a core going, but the high-PAPR run
  still started 95 s in, in the run of 8179616, so the pool size is not what
  holds it back. The spec stage took 1325 s in the run above and 1293 s in
  the release run (`doc/release.md`), against 1331 s before.
- The drawn cells' configurations run niced beside it.

Looser simulator tolerances were tried on the ripple deck at tt and left
out: reltol = 1e-3 and trtol = 50 stopped with 'timestep too small', and
trtol = 20 saved a quarter of the time points but moved the time below ground
by 1.5 %. The KLU solver gave no gain, because loading the device models, not
solving the matrix, takes 84 % of the time (ngspice's rusage of a 2 us hand
run of the tt deck at 1.6 V, extracted core).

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
guards):

    make layout
    make papr

`make layout` draws the sampler and the comparator with Magic from the
scripts in `layout/` and writes `build/layout/CELL.gds`, which every
configuration extracts. The tests of the project's own measurements and
generators:

    make test

It ends with a line `N passed, N failed`. `make bench BENCH=ripple CORNER=ss_hot`
runs any one bench at one corner, and `make signoff` runs the whole sign-off of
the modulator. Two longer runs stay outside CI and are recorded in `doc/`:
`make crossed` (each block's shortest bench at the four crossed corners, side
by side; 26 minutes on 8 cores) and `make mismatch` (the sampler with 300
seeds at every corner; 17 to 22 minutes a corner on 5 cores).

`make model` compiles the Verilog-A model with OpenVAF into
`build/model/babtrack.osdi`, which the model bench loads. `make plots` runs
the datasheet's simulations at tt into `build/plots` (about an hour on 3
cores, with the 300 sampler seeds and the efficiency sweep) and draws the
plots in `doc/` with gnuplot, with the layout pictures. `make two-tone` runs
the two-tone envelope once on the transistors at tt (about 30 minutes) and
takes its spectrum. `make datasheet` writes the datasheet's table of rows
from the last `signoff run` of the three configurations.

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
in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level `babtrack.spice` |
| benches/ | the ngspice decks, the board file and the shared measure sections; `model/` holds the model bench's block decks |
| layout/ | Magic Tcl scripts of the drawn sampler and comparator |
| model/ | the cycle-averaged Verilog-A model |
| scripts/ | Tcl measurements, the model bench and its parameter extraction, the envelope generator, the datasheet's table and plots (gnuplot), the layout renderer |
| signoff/ | the configurations, the copied locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | unit tests, `cases/` (our own inputs), `faults/` (planted faults) |
| doc/ | datasheet and its plots, model, design review, design notes, crossed corners, two-tone spectrum, layout pictures |
