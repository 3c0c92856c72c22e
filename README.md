# babtrack

babtrack is a hybrid envelope-tracking supply modulator IP for IHP SG13G2,
built from sg13_hv devices. It drives the drain of the PA driver in a 2 GHz
transmitter from a 3.0 to 3.6 V supply, between -20 and 85 C, into 25 ohm in
parallel with 20 pF. A class-AB linear amplifier in unity gain sets the output
from the envelope. A 1:50 replica of its output pair copies the amplifier's
output current into a hysteretic current comparator, which drives the power
switches directly. The switcher carries the slow, large part of the load
current through an off-chip inductor, and the amplifier supplies the fast
remainder and absorbs the inductor ripple. There is no sense resistor,
transimpedance stage or reference voltage in the loop.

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
                 | 1:50 replicas,  |        | push-pull, +-180 uA|     | drivers, dead   |
                 | folded mirrors  |        | hysteresis         |     | time            |
                 +-----------------+        +--------------------+     +-----------------+
 bias_cell (beta multiplier with start-up) feeds ib_amp, ib_smp, ib_cmp
```

## Results

All figures below come from one run: `bash .ci/run` in a clean clone of
commit 2543c71 on 2026-12-20 (`signoff run signoff/babtrack.toml`, verdict
SIGNOFF OPEN). Every block was simulated from its schematic netlist with
estimated wire loads. Nothing is drawn or extracted yet, so the rows that the
specification judges on the extracted core (tracking_error,
sampler_ratio_error) are met on the schematic only. The sampler's mismatch row
uses 30 fixed seeds at tt. The corners are tt, ss_cold, ss_hot and ff_cold of
the locked limits. Where a row runs at several levels or currents, the tt column
holds the worst of them at tt.

Rows of the locked limits:

| Row | Limit | tt | Worst over corners (where) | Status |
|---|---|---|---|---|
| tracking_error | at most 3 % | 0.554 | 0.6471 (ss_hot) | met |
| bandwidth | at least 10 MHz | 317.7 | 221 (ss_hot) | met |
| ripple | at most 60 mV | 49.61 | 55.57 (ff_cold venv=1.6) | met |
| efficiency | at least 45 % | 70.25 | 68.11 (ff_cold) | met |
| quiescent_current | at most 8 mA | 6.369 | 6.369 (tt) | met |
| sampler_ratio_error | at least -4, at most 4 % | -3.957 | -3.957 (tt iout=-0.03, 3sigma of 30 samples) | met |
| model_agreement | at least -0.5, at most 0.5 % | | | not built yet |
| bandwidth_stretch | at least 20 MHz | 317.7 | 221 (ss_hot) | met (stretch) |
| efficiency_stretch | at least 60 % | 70.25 | 70.25 (tt) | met (stretch) |
| papr_tracking | at most 3 % | 0.6325 | 0.6325 (tt) | met |
| switcher_share | at least 95 % | 98.31 | 97.14 (ss_hot venv=1.6) | met |
| switching_frequency | at least 5, at most 20 MHz | 15.93 | 6.206 (ss_hot venv=2.4) | met |
| phase_margin | at least 45 deg | 57.74 | 48.9 (ff_cold venv=2.4) | met |
| startup | at most 10 us | 0 | 0 (tt ramp=1e-06) | met |

The project's own rows (start-up guards, the bias point of the .ac benches,
the sampler at the ends of the range and its step settling, and ripple at
ss_hot with a 3.6 V supply):

| Row | Limit | tt | Worst over corners (where) | Status |
|---|---|---|---|---|
| tracking_start_bias | at least 5 uA | 19.93 | 15.39 (ss_cold) | met |
| tracking_start_error | at most 50 mV | 9.721 | 9.721 (tt) | met |
| papr_start_bias | at least 5 uA | 19.94 | 19.94 (tt) | met |
| papr_start_error | at most 50 mV | 16.21 | 16.21 (tt) | met |
| ripple_start_bias | at least 5 uA | 19.93 | 15.39 (ss_cold venv=1.6) | met |
| ripple_start_error | at most 50 mV | 10.78 | 10.78 (tt venv=1.6) | met |
| quiescent_start_bias | at least 5 uA | 19.94 | 19.94 (tt) | met |
| quiescent_start_error | at most 50 mV | 0.06805 | 0.06805 (tt) | met |
| quiescent_pwm_at_rail | at most 10 % | 0 | 0 (tt) | met |
| linear_ac_amplifier_current | at most 2 mA | 0.002711 | 0.00374 (ff_cold) | met |
| stability_amplifier_current | at most 2 mA | 0.003691 | 0.007437 (ss_hot venv=2.4) | met |
| output_impedance | at most 1.4 ohm | 0.9348 | 1.326 (ss_hot) | met |
| sampler_range | at least -10, at most 10 % | -0.7777 | 3.19 (ss_hot iout=-0.03 venv=2.4) | met |
| sampler_step_overshoot | at most 25 % | 38.76 | 40.3 (ss_cold iout=0 venv=1.6) | missed |
| sampler_step_settle | at most 25 ns | 14.1 | 21.24 (ss_hot iout=0 venv=2.4) | met |
| ripple_ss_hot_high_supply | at most 60 mV | not run at tt | 52.27 (ss_hot vdd=3.6 venv=1.6) | met |

Two figures are open and listed in `signoff/pending`. The model row waits for
the Verilog-A model, and the sampler's step overshoot is still 40.3% against
25% after three attempts (see `doc/design_failures.md`). The ripple row is
judged at 1.6 V only. In the same run the ripple reached 64.0 mV at 2.4 V and
61.5 mV at 0.8 V on ss_cold, 58.9 mV at 0.8 V on tt, and no row holds those
levels.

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
`make crossed` (each block's shortest bench at the crossed corners) and
`make mismatch` (the sampler with 300 seeds at every corner). `make plots`
renders the layout pictures in `doc/`.

## Tools

The project needs these tools, which come with the machine image, together
with make, Tcl 8.6 and tcllib from Debian:

- `signoff`, the sign-off command. It runs every bench at every corner and
  mismatch sample, checks the drawn cells' DRC and LVS, and holds each figure
  to the specification. Its last line is the verdict, and only `SIGNOFF PASS`
  is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
  `signoff/pending`.
- ngspice 45 with OSDI, Magic 8.3 and KLayout 0.30, and the IHP SG13G2 kit
  under `$PDK_ROOT`. The sampler's layout script adds one layer to its GDS with
  the klayout Python module (`$PYTHON_EXE`, else `python3`).

`.ci/run` installs the Debian packages, rebuilds the generated envelope, draws
the two cells, runs `make test` and then `signoff run` on every configuration
in `signoff/`, prints `signoff/pending`, and fails on `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level `babtrack.spice` |
| benches/ | the ngspice decks, the board file and the shared measure sections |
| layout/ | Magic Tcl scripts of the drawn sampler and comparator |
| scripts/ | Tcl measurements, the envelope generator and the layout renderer |
| signoff/ | the configurations, the copied locked limits and the pending list |
| corners/ | the crossed-corner configuration, run outside CI |
| tests/ | unit tests, `cases/` (our own inputs), `faults/` (planted faults) |
| doc/ | design review, design notes, crossed corners, layout pictures |
