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

RESULTS_TABLE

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

    make papr

The tests of the project's own measurements and generators:

    make test

It ends with a line `N passed, N failed`. `make bench BENCH=ripple CORNER=ss_hot`
runs any one bench at one corner, and `make signoff` runs the whole sign-off.

## Tools

The project needs these tools, which come with the machine image, together
with make, Tcl 8.6 and tcllib from Debian:

- `signoff`, the sign-off command. It runs every bench at every corner and
  mismatch sample and holds each figure to the specification. Its last line is
  the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that everything that failed is listed in `signoff/pending`.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT`.

`.ci/run` installs the Debian packages, rebuilds the generated envelope,
runs `make test` and then `signoff run` on every configuration in `signoff/`,
prints `signoff/pending`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, and the top level `babtrack.spice` |
| benches/ | the ngspice decks, the board file and the shared measure sections |
| scripts/ | Tcl measurements and the envelope generator |
| signoff/ | the configuration, the copied locked limits and the pending list |
| tests/ | unit tests, `cases/` (our own inputs), `faults/` (planted faults) |
| doc/ | design review, design notes |
