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
commit 2494bfa on 2026-12-20, with an empty HOME, which took 26 minutes (1579 s) on
8 cores (the three configurations side by side; see "CI time" below). The
sampler and the comparator are drawn, and every configuration simulates their
extracted netlists (Magic, capacitance only). The amplifier, switching stage
and bias cell are still schematic, with estimated wire loads, and so are the
wires between the blocks at the top level. A whole-circuit row is therefore
judged on the extracted core with the rest on its schematic. The corners are
tt, ss_cold, ss_hot and ff_cold of the locked limits, and the sampler's
mismatch row uses 30 fixed seeds at tt. Where a row runs at several levels or
currents, the tt column holds the worst of them at tt. The margin is the
distance from the worst figure to the nearer bar, in the row's unit.

Rows of the locked limits (`signoff/babtrack.toml`, verdict SIGNOFF OPEN):

| Row | Limit | tt | Worst over corners (where) | Margin | Status |
|---|---|---|---|---|---|
| tracking_error | at most 3 % | 0.544 | 0.645 (ss_hot) | 2.36 | met |
| bandwidth | at least 10 MHz | 145 | 100.1 (ss_hot) | 90.1 | met |
| ripple | at most 60 mV | 40.76 | 41.12 (ff_cold, 1.6 V) | 18.9 | met |
| efficiency | at least 45 % | 71.32 | 68.47 (ff_cold) | 23.5 | met |
| quiescent_current | at most 8 mA | 6.608 | 6.608 (tt) | 1.39 | met |
| sampler_ratio_error | within 4 % | 3.261 | 3.261 (tt, -30 mA, 3 sigma of 30) | 0.74 | met |
| model_agreement | within 0.5 % | | | | not built yet |
| bandwidth_stretch | at least 20 MHz | 145 | 100.1 (ss_hot) | 80.1 | met (stretch) |
| efficiency_stretch | at least 60 % | 71.32 | 71.32 (tt) | 11.3 | met (stretch) |
| papr_tracking | at most 3 % | 0.604 | 0.604 (tt) | 2.40 | met |
| switcher_share | at least 95 % | 98.53 | 97.46 (ss_hot, 1.6 V) | 2.46 | met |
| switching_frequency | 5 to 20 MHz | 16.25 | 6.362 (ss_hot, 2.4 V) | 1.36 | met |
| phase_margin | at least 45 deg | 64.56 | 60.55 (ff_cold, 2.4 V) | 15.5 | met |
| startup | at most 10 us | 0 | 0 | 10 | met |

The drawn cells' own configurations (verdict SIGNOFF PASS for both, DRC with
zero errors and an LVS match, every figure from the extracted netlist):

| Row | Limit | tt | Worst over corners (where) | Margin | Status |
|---|---|---|---|---|---|
| sampler_ratio_error (current_sampler) | within 4 % | 3.261 | 3.261 (tt, -30 mA, 3 sigma of 30) | 0.74 | met |
| hysteresis_half_width | 126 to 232 uA | 169.1 | 168.5 (ss_cold) | 42.5 | met |
| hysteresis_center | within 64 uA | 1.976 | 2.067 (ss_hot) | 61.9 | met |
| comparator_delay_tt | at most 4 ns | 3.64 | 3.64 (tt) | 0.36 | met |
| comparator_delay | at most 7 ns | 3.64 | 4.075 (ss_hot) | 2.92 | met |

The drawn sampler is 24,250 um2 and the comparator 3,739 um2
(`doc/current_sampler.png`, `doc/current_comparator.png`, rendered by
`make plots`).

The project's own rows in `signoff/babtrack.toml` (start-up guards, the bias
point of the .ac benches, the sampler at the ends of the range and its step
response, ripple at ss_hot with a 3.6 V supply, dead time and light-load
stability):

| Row | Limit | tt | Worst over corners (where) | Margin | Status |
|---|---|---|---|---|---|
| tracking_start_bias | at least 5 uA | 19.93 | 15.40 (ss_cold) | 10.4 | met |
| tracking_start_error | at most 50 mV | 10.47 | 10.47 (tt) | 39.5 | met |
| papr_start_bias | at least 5 uA | 19.96 | 19.96 (tt) | 15.0 | met |
| papr_start_error | at most 50 mV | 10.18 | 10.18 (tt) | 39.8 | met |
| ripple_start_bias | at least 5 uA | 19.93 | 15.39 (ss_cold, 2.4 V) | 10.4 | met |
| ripple_start_error | at most 50 mV | 13.78 | 17.94 (ss_hot, 0.8 V) | 32.1 | met |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 (tt) | 14.9 | met |
| quiescent_start_error | at most 50 mV | 0.068 | 0.068 (tt) | 49.9 | met |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 (tt) | 10 | met |
| linear_ac_amplifier_current | at most 2 mA | 0.0027 | 0.0037 (ff_cold) | 2.0 | met |
| stability_amplifier_current | at most 2 mA | 0.0037 | 0.0074 (ss_hot, 2.4 V) | 1.99 | met |
| output_impedance | at most 1.4 ohm | 0.952 | 1.359 (ss_hot) | 0.041 | met |
| sampler_range | within 10 % | -0.781 | 2.932 (ss_hot, -30 mA, 2.4 V) | 7.07 | met |
| sampler_step_overshoot | at most 25 % | 32.09 | 34.69 (ff_cold, 0 mA, 1.6 V) | -9.69 | missed, listed |
| sampler_step_settle | at most 25 ns | 15.25 | 21.21 (ss_hot, 0 mA, 2.4 V) | 3.79 | met |
| ripple_ss_hot_high_supply | at most 60 mV | not run at tt | 44.02 (ss_hot, 3.6 V) | 16.0 | met |
| falling_edge_dead_time | at most 2 ns | 0.503 | 0.996 (ss_hot, 2.4 V) | 1.00 | met |
| sw_below_ground | at most 5 ns | 2.584 | 4.34 (ss_hot, 2.4 V) | 0.66 | met |
| shoot_through | at most 1 mA | 0.000002 | 0.000006 (ss_hot, 0.8 V) | 1.00 | met |
| phase_margin_light_load | at least 45 deg | 53.3 | 48.4 (ff_cold, 20 pF alone, 2.4 V) | 3.4 | met |
| phase_margin_light_load_30ma | at least 45 deg | 32.8 | 28.42 (ff_cold, +30 mA, 0.8 V) | -16.6 | missed (stretch) |

Both planted faults were caught in that run: one_sided_hysteresis failed
switcher_share (91.3 % at ss_hot) on the extracted comparator, and
runaway_vy_track failed comparator_delay_tt (4.32 ns at tt). The open items are
in `signoff/pending`. The model row waits for the Verilog-A model. The
sampler's step overshoot is still missed after three recorded attempts
(`doc/design_failures.md`); the bench now takes the output pair's current as
its reference, which the replicas copy, where it used to take the amplifier
pin's current, from which the output snubber and the Miller capacitors take
part of a fast step (45.4 % at worst before, 34.7 % now). Two crossed-corner
cases are listed (`doc/crossed_corners.md`). The ripple terms at each corner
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

The run above took 26 minutes (1579 s) on 8 cores, against an aim of 30 (the
run of 213d139, with the same figures, took 1663 s); the one before the changes
below (commit 49aa5c5) took 52. Every whole-circuit
transient simulates about 340 transistors, more than half of them the
sampler's extracted fingers, and its time step is set by the switching edges:
a ripple run of 3.25 us took 3 to 7 minutes with four runs on the machine
(hand runs of the tt, ss_hot and ff_cold decks of the run of 00a20d9, extracted
core).
What was changed:

- The benches end where their figures are read. The circuit repeats itself
  from 1.5 us on (figures equal to three digits or better against windows from
  2 and 2.5 us, hand runs at tt, ss_hot and ff_cold), so the ripple bench reads
  three periods from 1.5 us and ends at 2.35 us (was 4.2 us); the sampler bench
  reads 2 to 2.5 us (was 3.5 to 4 us) and the step bench steps at 2 us (was
  3 us). The figures of the run above agree with those of the run of 49aa5c5
  within 0.3 %, apart from the step overshoot, whose reference changed.
- The whole circuit's configuration keeps four runs a core going, so that all
  its long transients start at once, and the drawn cells' configurations run
  niced beside it.

Looser simulator tolerances were tried on the ripple deck at tt and left
out: reltol = 1e-3 and trtol = 50 stopped with 'timestep too small', and
trtol = 20 saved a quarter of the time points but moved the time below ground
by 1.5 %. The KLU solver gave no gain, because loading the device models, not
solving the matrix, takes 84 % of the time (ngspice's rusage of a 2 us hand
run of the tt deck at 1.6 V, extracted core).
Of the run, 1178 s went to the spec stage of signoff/babtrack.toml and
383 s to its planted fault, whose four ripple runs (one a corner, with the
switching frequency at 18 to 26 MHz under the fault) come after the spec stage.

## Ports

| Port | Direction | Description |
|---|---|---|
| env | input | envelope, 0.8 to 2.4 V, from a 50 ohm source |
| out | output | modulated supply to the PA driver drain |
| sw | output | switching node to the off-chip inductor |
| avdd | supply | amplifier, sampler, comparator and bias cell, 3.0 to 3.6 V |
| pvdd | supply | switching stage and its drivers, same rail as avdd |
| gnd | ground | one ground for all blocks |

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
