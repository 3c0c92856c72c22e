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
| standby current, avdd and pvdd, en low | 0.038 uA (ss_hot) | at most 10 uA |
| drift of that current over 1 us | 2.8 % (ss_cold) | at most 5 % |
| wake time, en to out within 32 mV of 2.4 V | 0.95 us (ss_hot, 25 ohm; a trough of the steady ripple, not a settling time, see below) | at most 2 us |
| wake overshoot above the envelope | 143.8 mV (ff_cold, 20 pF alone) | at most 160 mV |
| sleep time, en to out below 50 mV | 0.63 us (ff_cold, 25 ohm) | at most 1 us |
| lowest out after en falls | -84.4 mV (ss_cold, 20 pF alone; at the bench's one instant of en's fall, see below) | at least -0.3 V |
| shoot-through during wake-up and sleep | 0.0003 mA (ff_cold, 20 pF alone) | at most 1 mA |

Figures from the standby bench in the clean-clone CI run of 4c6ebba (all five
cells from the project's own extraction, the top level's wires estimated), at
an envelope of 2.4 V with 25 ohm and
20 pF and with 20 pF alone. At ff, 85 C and 3.6 V, a crossing outside the
locked corners, the standby current was 0.31 uA (doc/crossed_corners.md).

The bench holds en high for 1 us and drops it at that one instant only, so
each wake-up and sleep figure above is for that window and that instant. Two
of them hold under that condition alone:

- Wake time. At ss_hot and 2.4 V with 25 ohm, the steady ripple's troughs keep
  leaving the 32 mV band now and then, so out does not stay within it. The
  0.95 us is the last such trough within the bench's 1 us, not a settling
  time; with en held high longer the figure comes later or not at all (with en
  high for 2.1 us the bench printed no wake time). The wake-up itself, out
  reaching the envelope, takes about 0.12 us. The last two figures come from
  runs of the standby bench with the sampler and comparator extracted and the
  other cells as schematics (Design failures, Standby).
- Lowest out after en falls. The undershoot follows the inductor's current
  at the moment the switches stop. The -84.4 mV holds for the bench's one
  instant of en's fall, and the undershoot is deeper when en falls at other
  instants of the switching cycle. The bench does not sweep that instant, so
  no worst over the cycle is given here.

The switches' voltage stress at wake-up and sleep is under Open items; the
standby bench prints no device voltage.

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
The extracted core's netlists are the project's own, with each transistor's
fingers merged into one device as the schematic draws it (extraction.md). The
sampler's own configuration simulates signoff's flat extraction of the
sampler with wire resistance.

The table is written by `make datasheet` from the values of the last
`signoff run` of the six configurations. The figures below come from
`bash .ci/run` in a clean clone of commit 4c6ebba on 2026-12-21, with an
empty HOME. Its verdicts were SIGNOFF PASS for the whole circuit and for each
of the five cells.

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

Rows marked stretch gate nothing. quiescent_current is the avdd current of
the amplifier, sampler, comparator and bias cell at a steady 1.6 V envelope,
with no load and no inductor and the switching stage idle (the quiescent
bench, tt only); the current depends on the envelope level, and no other
level is given here.

### Model against transistors

The model bench runs the cycle-averaged model (model.md) on the 2 MHz sine at
each corner, with the model's parameters taken from block runs at that
corner, and the transistors on one period of the same sine at tt, where
model_agreement, the model's error less the transistors', is locked.
`make model-corners` runs the transistors at every corner, and `make
datasheet` writes the table below from it. The table below comes from `make
model-corners` on commit 91cbc22, whose circuits, layouts and benches are
those of 4c6ebba, with all five cells from the project's extraction. The
transistors' switching frequency at 0.8 and 2.4 V here is the inverse of the
one period that holds the sine's lowest or highest point, so it scatters. The
ripple bench's steady figures are steadier (ss_hot: 5.65 MHz at 2.4 V in the
CI run of 4c6ebba).

<!-- model: written by scripts/datasheet_rows.tcl, do not edit by hand -->
| Corner | Error, model (%) | Error, transistors (%) | Agreement (%) | Efficiency, model (%) | Efficiency, transistors (%) | fsw at 0.8 V, model (MHz) | fsw at 0.8 V, transistors (MHz) | fsw at 2.4 V, model (MHz) | fsw at 2.4 V, transistors (MHz) | Ripple, model (mV rms) | Ripple, transistors (mV rms) | Model IM3 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.5257 | 0.5093 | 0.0164 | 70.97 | 70.86 | 10.79 | 14.13 | 10.14 | 7.139 | 8.333 | 8.078 | -94.72 |
| ss_cold | 0.5031 | 0.6023 | -0.0992 | 75.84 | 75.78 | 11.96 | 12.61 | 7.596 | 7.437 | 7.969 | 9.451 | -93.02 |
| ss_hot | 0.6783 | 0.6098 | 0.0685 | 73.09 | 73.67 | 9.97 | 9.207 | 6.163 | 4.812 | 10.79 | 10.79 | -88.22 |
| ff_cold | 0.4299 | 0.4179 | 0.012 | 67.81 | 68.94 | 11 | 11.25 | 13.04 | 9.821 | 6.859 | 6.486 | -101.8 |
<!-- model: end -->

## Plots

All plots are at tt and come from `make plots`, which runs the simulations
into build/plots and draws them with gnuplot (scripts/plot_*.gp). Each title
names its bench and the commit of the tree that ran it. `make plots` was not
run on the redrawn sampler, so the plots are those of the earlier commits
named in their titles (extracted sampler and comparator, the rest as
schematics); the layout picture of the sampler is the redrawn one.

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
- The top level is not drawn yet, so the wires between the five cells are
  estimated loads, and the whole circuit is simulated with capacitance only.
  Only the sampler's own configuration sees wire resistance.

## Open items

The open items are listed in signoff/pending, which CI prints.
- The switches' voltage stress (switch_voltage_stress): at each falling edge
  sw goes 1.3 to 1.75 V below ground through the NMOS switch's body diode
  (ripple runs read at review), so with pvdd at 3.6 V the PMOS switch sees
  about 5.2 V from source to drain and from gate to drain, against a drain
  breakdown of at least 5.3 V and a gate rating of 3.3 V; at wake-up and sleep
  with 20 pF alone sw rises above pvdd, so the NMOS switch and the sw sense
  device briefly see more than the highest supply. The mend is not built.
- Crossed corners (crossed_corners.md): at ff devices with wcs passives the
  switching frequency reaches 21.8 MHz at 1.6 V against 20 MHz.
- The replicas' Kelvin pins are joined to the supplies in the top-level
  subcircuit, and the Kelvin connection to the output pair's source straps
  waits for the top level's layout.
- The switching stage's Miller capacitor sits about 300 um from the PMOS gate
  bus (layout_switching_stage.md).
- The stretch row phase_margin_light_load_30ma is missed (20 pF alone with
  30 mA in the amplifier).
