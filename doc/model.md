# Cycle-averaged model

model/babtrack.va describes babtrack averaged over the switching cycle. It has
no events, so OpenVAF compiles it for ngspice (`make model` writes
build/model/babtrack.osdi). Its ports are those of the top level plus two
monitor outputs.

| Port | Direction | Description |
|---|---|---|
| env, out, sw, avdd, pvdd, vss | as the top level (vss for both grounds) | |
| ripple | output | estimated output ripple, V rms |
| fsw | output | local switching frequency, 1 V per MHz |

Every parameter comes from a block simulation of the cells at the same corner,
run by the model bench. The model is not fitted to the whole circuit.

The model describes the running modulator only. It has no en port, so it does
not model standby, wake-up or sleep, and it takes the two grounds as one.

## Equations

**Linear amplifier.** A voltage source follows the static transfer
out - env = c0 + c1 x + c2 x^2 + c3 x^3 (x = env - 1.6 V) through the
closed-loop pole pair (f0, q). Its output impedance is rout + s L_eq, and its
current is clipped at isource and isink. avdd supplies the quiescent current
iq and the positive half of the amplifier's current, which carries the coil's
triangle of peak-to-peak dI about its mean, so the supply sees
(mean + dI/2)^2 / (2 dI) where the triangle crosses zero.

**Current loop.** The coil is the board's own. The model sets sw's average so
that the coil current follows the load current less the amplifier's mean,
with a time constant of the mean loop delay plus 2 I_H L / VDD, and sw is
clipped between the two switches' drops, which limits the coil's slope to
(VDD - V)/L rising and -V/L falling.

**Switching frequency.** The amplifier's current travels the window 2 I_H,
overshoots it by each loop delay times the slope that the delay ends, and is
stepped back by VDD/Rp at each sw edge, where the current in the coil's
parallel resistance jumps:

    dI = 2 I_H + t_rise V/L + t_fall (VDD - V)/L - VDD/Rp
    f = 1 / (dI / rise + dI / fall)

with rise and fall the coil's slopes less the switch and coil drops. The same
overshoots and steps move the amplifier's mean current off the window's
centre by (t_rise fall - t_fall rise)/2 + (VDD/Rp)(1 - 2D)/2.

**Ripple.** The ripple is an estimate in two parts, each with its own rms,
added in quadrature to the averaged tracking error.
- Square part: A = VDD L_eq / L, rms A sqrt(D (1 - D)). L_eq is the rms of
  the amplifier's reactive output impedance over the currents that the
  triangle sweeps, because the output pair's gm rises with its current and
  L_eq falls to half within 12 mA (15.3 nH to about 7 nH at tt and 1.6 V, amp_ac
  block run on the schematic amplifier, commit 8d1a5d8).
- Edge spike: amplitude L_edge (VDD/Rp) / t_edge for t_edge twice a period,
  rms A sqrt(2 t_edge f). L_edge is L_eq at the triangle's ends, where the
  edges come.
- A small triangle rout dI / sqrt(12).

The delays and both inductances are taken at 0.8, 1.6 and 2.4 V and follow
the output on a parabola through those three points, because L_eq rises near
either rail and the rising delay grows at 2.4 V.

**Losses.** pvdd supplies D times the coil current (with D solved from the
average sw voltage, the switch drops and the body-diode time), the gate
charge at the local frequency, the triangle's conduction loss and the square
wave across the coil's parallel resistance, D (1 - D) VDD^2 / Rp.

## Parameters and the block runs

scripts/model_params.tcl runs the decks in benches/model/ through the
corner's header and netlist, and writes model_params.txt in the run folder.

| Parameter | Block run |
|---|---|
| f0, q | amp_ac: envelope to out of the amplifier in its .ac fixture, a least-squares fit of 1/H = 1 + a1 s + a2 s^2 up to -3 dB |
| rout | amp_ac: Re(Zout) at 100 kHz, from the amplifier's own current |
| leq_*, leq_edge_* | amp_ac: Im(Zout)/(2 pi 10 MHz) at 13 amplifier currents from -30 to +30 mA, at 0.8, 1.6 and 2.4 V |
| c0 to c3 | amp_dc: DC sweep of the envelope from 0.6 to 2.6 V at zero amplifier current, cubic fit |
| isource, isink | amp_dc: output current where out moves 100 mV |
| ihalf, icentre | comparator: hysteresis window with ib_cmp from the bias cell, times the sampler's ratio of 50 |
| delay_rise_*, delay_fall_* | loop_delay: amplifier, sampler, comparator, switching stage and bias cell, with the amplifier's current ramped across the thresholds at the coil's slopes, from threshold to sw at VDD/2, at 0.8, 1.6 and 2.4 V |
| rp, rn, qgate, tedge, tbody | switches: switching stage at 10 MHz into 64 mA |
| iq | quiescent: avdd current of amplifier, sampler, comparator and bias cell with no load |

## Model bench

The model bench (`signoff sim signoff/babtrack.toml model --corner tt`) runs
scripts/model_bench.tcl at each corner. It extracts the parameters, runs the
model on the 2 MHz sine with the board and load of the transistor benches,
and runs the model on the two-tone envelope. At tt, where model_agreement is
judged, it also runs the transistors on the same sine. That run costs more
than the rest of the bench together, so at the other corners the bench
prints only the model's own figures, and model_ripple_estimate is judged at
tt alone. The configuration's variable model_transistors names the corners
that run the transistors (tt, or all).

Both sine runs start near the operating point, as the whole-circuit benches
do (doc/bench_start.md): the supplies rise in 20 ns with out at 1.6 V and
the load's current in the coil, the sine starts at 0.5 us, and the record is
one envelope period from 1 us.

| Figure | Meaning |
|---|---|
| agreement_pct | model's error less the transistors', share of the 1.6 V swing |
| error_pct | model's error: its averaged error after the best delay, and its ripple estimate, in quadrature |
| ripple_rms_mv, transistor_ripple_rms_mv, ripple_rms_ratio | ripple on the sine. For the transistors, out less the delayed envelope, with each switching period's own mean taken off |
| efficiency_pct | model's load power over both supplies' power |
| fsw_low_mhz, fsw_high_mhz, fsw_peak_mhz | model's frequency where the sine is lowest and highest, and its highest over the sine |
| two_tone_* | spectrum of the model's out on the two-tone envelope (doc/two_tone.md) |

Where the transistors run, their figures of the same names (transistor_*)
are printed beside the model's, with agreement_pct and ripple_rms_ratio. A
transistor's switching frequency there is the inverse of the one period that
holds the sine's lowest or highest point, so it scatters by a few MHz from
run to run.

## Model against transistors at every corner

`make model-corners` runs the model bench at every corner with the
transistors' sine (`-D model_transistors=all`), outside CI, and writes
build/model_corners/summary.md. The run below is from commit 9b731ae, with
every block on its schematic (`MODEL_FLAGS=--schematic`), because the
comparator's layout does not yet have the standby devices of its schematic.

| Corner | Model error (%) | Transistor error (%) | Agreement (%) | Ripple ratio |
|---|---|---|---|---|
| tt | 0.5554 | 0.5437 | 0.0117 | 1.043 |
| ss_cold | 0.5606 | 0.6058 | -0.0453 | 0.804 |
| ss_hot | 0.7216 | 0.6250 | 0.0966 | 1.016 |
| ff_cold | 0.4580 | 0.4532 | 0.0047 | 1.025 |

Every model row holds at every corner, model_agreement within 0.1 % of swing
against its 0.5 % bar and the ripple estimate within 0.80 to 1.05 of the
transistors' ripple against 0.67 to 1.5.

The decks of c6fa30a, which started the sine at 1.5 us, gave the same model
figures on the same netlist. The transistors' figures moved as follows.

| Corner | Transistor error, old start (%) | Transistor error (%) | Ripple ratio, old start | Ripple ratio |
|---|---|---|---|---|
| tt | 0.5452 | 0.5437 | 1.005 | 1.043 |
| ss_cold | 0.6554 | 0.6058 | 0.860 | 0.804 |
| ss_hot | 0.6180 | 0.6250 | 1.014 | 1.016 |
| ff_cold | 0.4527 | 0.4532 | 1.031 | 1.025 |

The record holds only five or six switching periods, and their phase on the
sine drifts by about 10 ns from one envelope period to the next. The new start
lands at another phase (the first rising edge of the tt record is 25 ns into
it, against 71 ns before), so the transistors' ripple and error over one
period move with it. At tt two consecutive periods of each run gave 8.77 and
8.86 mV of ripple with the old start, and 8.45 and 8.53 mV with the new one.
At ss_cold one fewer switching period falls inside the record, which moves
the transistors' figures by up to 8 %. The model has no switching phase and
is unchanged.
