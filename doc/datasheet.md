# babtrack datasheet

babtrack is a hybrid envelope-tracking supply modulator for IHP SG13G2, built
from sg13_hv devices. It supplies the drain of a PA driver from a 3.0 to 3.6 V
rail and follows an envelope of 0.8 to 2.4 V. A class-AB linear amplifier in
unity gain sets the output. Replicas of its output pair copy its current,
scaled by 1/50, into a hysteretic current comparator that drives the power
switches, so an off-chip inductor carries the slow, large part of the load
current and the amplifier supplies the fast remainder and absorbs the
inductor's ripple. There is no sense resistor or reference voltage in the
loop.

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

The comparator turns the PMOS switch on once the amplifier sources more than
about 8.4 mA and the NMOS switch once it sinks more than that, so the
amplifier's mean current stays near zero and the inductor carries the load's
mean current.

## Ports

| Port | Direction | Description |
|---|---|---|
| env | input | envelope, 0.8 to 2.4 V, from a 50 ohm source; drives MOS gates only |
| out | output | modulated supply to the PA driver's drain; also the amplifier's feedback |
| sw | output | switching node, to the off-chip inductor |
| avdd | supply | amplifier, sampler, comparator and bias cell |
| pvdd | supply | switching stage and its drivers, same rail as avdd |
| gnd | ground | one ground for every block |

## Operating conditions

| Parameter | Range | Typical |
|---|---|---|
| Supply, avdd = pvdd | 3.0 to 3.6 V | 3.3 V |
| Temperature | -20 to 85 C | 27 C |
| Envelope at env | 0.8 to 2.4 V, up to 5 MHz wide | 2 MHz sine, 0.8 to 2.4 V |
| Load at out | 25 ohm in parallel with 20 pF | |
| Inductor, sw to out | 2.2 uH, 0.2 ohm series, 1119 ohm parallel (Q of 8 at 10 MHz) | |

The process corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs
passives), ss_hot (3.0 V, 85 C, wcs) and ff_cold (3.6 V, -20 C, bcs). The
output needs no capacitor of its own. A lighter load than 25 ohm is stable
down to 20 pF alone at zero amplifier current, but not while the amplifier
carries 30 mA into 20 pF alone (see the open items).

## Performance

Every row of the specification and of the project's own rows is listed
below, at the four corners. tt is the worst figure at tt over the row's
levels and currents, Worst is the worst over every corner, and Margin is its
distance to the nearer bar, negative where the bar is missed. The From column
says whether a figure comes from the schematic with the drawn core (the
sampler and comparator as extracted netlists, Magic, capacitance only, and
the amplifier, switching stage and bias cell as schematics with estimated
wire loads), from a drawn cell's own extracted netlist, or from the model.

The table is written by `make datasheet` from the values of the last
`signoff run` of the three configurations. RUN_NOTE

<!-- rows: written by scripts/datasheet_rows.tcl, do not edit by hand -->
<!-- rows: end -->

Rows marked stretch gate nothing. sampler_step_overshoot is missed after
three recorded attempts (design_failures.md) and stays listed in
signoff/pending.

### Model against transistors

The model bench runs the cycle-averaged model (model.md) and the transistors
on one period of the 2 MHz sine at each corner, with the model's parameters
taken from block runs at that corner. model_agreement, the model's error less
the transistors', is locked at tt only.

<!-- model: written by scripts/datasheet_rows.tcl, do not edit by hand -->
<!-- model: end -->

## Plots

All plots are at tt and come from `make plots`, which runs the simulations
into build/plots and draws them with gnuplot (scripts/plot_*.gp). Each title
names its bench and the commit of the tree that ran it. The whole-circuit
runs simulate the extracted sampler and comparator and the schematic of the
rest.

![Tracking of the 2 MHz sine](plot_tracking_sine.png)

![Tracking of the high-PAPR envelope](plot_tracking_papr.png)

![Output ripple and sw at 1.6 V](plot_ripple.png)

![Loop gain and phase at 1.6 V](plot_loop_gain.png)

The dip near 107 kHz in the loop gain comes from the .ac fixture, whose 1 uF
on sw resonates with the inductor. It is not a property of the circuit.

![Efficiency against envelope level](plot_efficiency.png)

The efficiency sweep runs the ripple bench at steady envelopes of 0.8, 1.2,
1.6, 2.0 and 2.4 V, with the supply currents saved, outside CI.

![Sampler ratio error over 300 seeds](plot_sampler_spread.png)

![Two-tone spectrum of the model and the transistors](plot_two_tone.png)

The two-tone spectrum is recorded in two_tone.md. The transistors' products
lie at the floor of their record, which the switching ripple sets through the
rectangular window, so the transistor figure is an upper bound.

![Layout of the current sampler](current_sampler.png)

![Layout of the current comparator](current_comparator.png)

## Using the model

The model is compiled by `make model` into build/model/babtrack.osdi. In
ngspice it is loaded with `pre_osdi` and placed as

    nmodulator env out sw avdd pvdd gnd ripple fsw babtrack_model
    .model babtrack_model babtrack f0=... q=... (every parameter from model_params.txt)

with the board's inductor from sw to out, as in benches/board.sp. The model
bench writes the parameters of each corner into model_params.txt and the
card into model_card.spice in its run folder. The ripple and fsw outputs
give the estimated output ripple (V rms) and the local switching frequency
(1 V per MHz). The model is valid between 0.8 and 2.4 V and holds its block
figures at the nearer end outside that range.

## Not given

- Output noise is not specified. No .noise run has been made, and the
  simulator's devices make no noise in a transient, so a figure would have to
  be an estimate from .noise at a steady envelope.
- The amplifier, the switching stage and the bias cell are not drawn yet, so
  their wire loads are estimates.

## Open items

The open items are listed in signoff/pending, which CI prints.
- sampler_step_overshoot: missed at every corner (worst in the table above)
  after three recorded compensation attempts. The next attempt is a change of
  the drain-hold loops' topology.
- Crossed corners (crossed_corners.md): at ff devices with wcs passives the
  switching frequency reaches 21.8 MHz at 1.6 V against 20 MHz, and at ff,
  85 C and 3.0 V the bandwidth reads 0.104 MHz because of the .ac fixture's
  resonance near 107 kHz.
- The stretch row phase_margin_light_load_30ma is missed (20 pF alone with
  30 mA in the amplifier).
