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
| standby current, avdd and pvdd, en low | 0.030 uA (ff_cold) | at most 10 uA |
| drift of that current over 1 us | 3.2 % (ss_cold) | at most 5 % |
| wake time, en to out within 32 mV of 2.4 V | 0.93 us (ss_hot, 25 ohm; the wake-up itself takes 0.12 us, the rest is the steady ripple's trough) | at most 2 us |
| wake overshoot above the envelope | 158.7 mV (ff_cold, 20 pF alone) | at most 160 mV |
| sleep time, en to out below 50 mV | 0.61 us (ff_cold, 25 ohm) | at most 1 us |
| lowest out after en falls | -101.0 mV (ss_cold, 20 pF alone) | at least -0.3 V |
| shoot-through during wake-up and sleep | 0.003 mA (tt, 20 pF alone) | at most 1 mA |

Figures from the standby bench in the clean-clone CI run of 7d595b8
(sampler and comparator from the project's own extraction, the rest
schematic), at an envelope of 2.4 V with 25 ohm and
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
says whether a figure comes from the schematic with the drawn core (the
sampler and comparator as extracted netlists, Magic, capacitance only, and
the amplifier, switching stage and bias cell as schematics with estimated
wire loads), from a drawn cell's own extracted netlist, or from the model.
The extracted netlists are the project's own, with each transistor's fingers
merged into one device as the schematic draws it (extraction.md).

The table is written by `make datasheet` from the values of the last
`signoff run` of the three configurations. The figures below come from
`bash .ci/run` in a clean clone of commit 7d595b8 on 2026-12-21, with an
empty HOME. Its verdicts were SIGNOFF OPEN for the whole circuit (only
sampler_step_overshoot open) and SIGNOFF PASS for the sampler and the
comparator.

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
