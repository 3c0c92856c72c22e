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
about 8.4 mA and the NMOS switch once it sinks more than that (tt, the model
bench's comparator block run on the extracted comparator in the CI run of
c26a887), so the
amplifier's mean current stays near zero and the inductor carries the load's
mean current.

## Ports

| Port | Direction | Description |
|---|---|---|
| env | input | envelope, 0.8 to 2.4 V, from a 50 ohm source; drives MOS gates only |
| en | input | standby control, avdd-domain CMOS level; high runs the modulator, low stops every bias current, holds sw and out at vss and leaves leakage only |
| out | output | modulated supply to the PA driver's drain; also the amplifier's feedback |
| sw | output | switching node, to the off-chip inductor |
| avdd | supply | amplifier, sampler, comparator and bias cell |
| pvdd | supply | switching stage and its drivers, same rail as avdd |
| vss | ground | amplifier, sampler, comparator and bias cell |
| pvss | ground | switching stage alone; joined to vss on the board, not on chip |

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

## Standby

en low stops every bias current in the IP. The bias cell buffers en with two
inverters and gives en_b to the amplifier and the comparator. In standby the
amplifier holds its output gates and its class-AB control gates off, the
comparator holds isense at avdd and pwm low, so the NMOS switch holds sw at
vss, and an NMOS of about 25 ohm (24 ohm at ss_hot) discharges out to vss. The
sampler and the switching stage turn off with their bias and gates. en is an
avdd-domain CMOS input and drives MOS gates only.

| Figure | Worst over the corners | Bar |
|---|---|---|
| standby current, avdd and pvdd, en low | 0.028 uA (ss_hot) | at most 10 uA |
| drift of that current over 1 us | 3.3 % (ss_cold) | at most 5 % |
| wake time, en to out within 32 mV of 2.4 V | 0.93 us (ss_hot, 25 ohm; the wake-up itself takes 0.12 us, the rest is the steady ripple's trough) | at most 2 us |
| wake overshoot above the envelope | 152.7 mV (ff_cold, 20 pF alone) | at most 160 mV |
| sleep time, en to out below 50 mV | 0.60 us (ff_cold, 25 ohm) | at most 1 us |
| lowest out after en falls | -180.5 mV (ss_cold, 20 pF alone) | at least -0.3 V |
| shoot-through during wake-up and sleep | 0.0002 mA (tt, 20 pF alone) | at most 1 mA |

Figures from the standby bench in the clean-clone CI run of 5d7466a (all five
cells from the project's own extraction, the top level's wires estimated), at
an envelope of 2.4 V with 25 ohm and
20 pF and with 20 pF alone. At ff, 85 C and 3.6 V, a crossing outside the
locked corners, the standby current was 0.31 uA (doc/crossed_corners.md).

The model does not model standby.

## Grounds and decoupling

vss and pvss are separate pins and are joined on the board. The switching
stage's current returns through pvss alone, and the IP decouples pvdd to pvss
with 300 pF beside the switches and avdd to vss with 100 pF, both thick-oxide
MOS capacitors (about 0.09 mm2 of gate). With two bond wires of 1 nH on each
of avdd, pvdd, vss and pvss, the output ripple at 1.6 V stays below 60 mV
(row ripple_bond_wires, tt and ff_cold). The pads' bounce is given in
grounds.md.

## Performance

Every row of the specification and of the project's own rows is listed
below, at the four corners. tt is the worst figure at tt over the row's
levels and currents, Worst is the worst over every corner, and Margin is its
distance to the nearer bar, negative where the bar is missed. The From column
says whether a figure comes from the extracted core (all five cells as
extracted netlists, Magic, capacitance only, with the wires between them at
the top level still estimated loads), from a drawn cell's own configuration,
or from the model.
The extracted netlists are the project's own, with each transistor's fingers
merged into one device as the schematic draws it (extraction.md).

The table is written by `make datasheet` from the values of the last
`signoff run` of the six configurations. The figures below come from
`bash .ci/run` in a clean clone of commit 5d7466a on 2026-12-21, with an
empty HOME. Its verdicts were SIGNOFF OPEN for the whole circuit (only
sampler_step_overshoot open) and SIGNOFF PASS for each of the five cells.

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

Rows marked stretch gate nothing. sampler_step_overshoot is missed after
three recorded attempts (design_failures.md) and stays listed in
signoff/pending.

### Model against transistors

The model bench runs the cycle-averaged model (model.md) on the 2 MHz sine at
each corner, with the model's parameters taken from block runs at that
corner, and the transistors on one period of the same sine at tt, where
model_agreement, the model's error less the transistors', is locked.
`make model-corners` runs the transistors at every corner, and `make
datasheet` writes the table below from it. The table below is still the one
of the CI run of c26a887 (sampler and comparator extracted, before standby,
the split grounds and the shorter benches), because `make model-corners` was
not run on this tree. The agreement at tt in the latest CI run is in the
table of rows above, and doc/model.md gives `make model-corners` on the
schematic of commit 9b731ae. The
transistors' switching frequency at 0.8 and 2.4 V here is the inverse of the
one period that holds the sine's lowest or highest point, so it scatters. The
ripple bench's steady figures are steadier (tt: 12.6 MHz at 0.8 V, 11.1 MHz at
2.4 V; ss_hot: 11.3 and 6.36 MHz).

<!-- model: written by scripts/datasheet_rows.tcl, do not edit by hand -->
| Corner | Error, model (%) | Error, transistors (%) | Agreement (%) | Efficiency, model (%) | Efficiency, transistors (%) | fsw at 0.8 V, model (MHz) | fsw at 0.8 V, transistors (MHz) | fsw at 2.4 V, model (MHz) | fsw at 2.4 V, transistors (MHz) | Ripple, model (mV rms) | Ripple, transistors (mV rms) | Model IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5563 | 0.5441 | 0.0122 | 71.55 | 71.35 | 12.27 | 15.5 | 12.08 | 8.868 | 8.835 | 8.669 | -95.7 |
| ss_cold | 0.5607 | 0.6407 | -0.08 | 76.27 | 76.69 | 13.92 | 17.6 | 8.929 | 6.465 | 8.925 | 10.1 | -89.67 |
| ss_hot | 0.7213 | 0.6177 | 0.1036 | 73.81 | 72.82 | 11.26 | 9.086 | 7.094 | 5.043 | 11.49 | 11.31 | -86.09 |
| ff_cold | 0.4598 | 0.4533 | 0.0065 | 68.21 | 68.6 | 12.57 | 16.5 | 15.61 | 14.07 | 7.333 | 7.065 | -104 |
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
  switching frequency reaches 21.8 MHz at 1.6 V against 20 MHz.
- The amplifier, the switching stage and the bias cell are not drawn yet.
- The stretch row phase_margin_light_load_30ma is missed (20 pF alone with
  30 mA in the amplifier).
