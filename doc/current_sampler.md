# Current sampler

The sampler copies the output pair's current into isense at 1:50. Each half
has a replica of the output pair's finger whose gate is the output gate and
whose drain is held at out, and a fold mirror that turns the replica's current
round towards isense:

- PMOS half: three 10/0.5 um replicas (1:50) into dp, folded by the NMOS
  mirror xmn1 : xmn2 with the cascodes xcn1 and xcn2. isense sinks the
  replica's current.
- NMOS half: twelve 10/0.5 um replicas (1:12.5) from dn, folded 4:1 by the
  PMOS mirror xmp1 : xmp2 with the cascodes xcp1 and xcp2. isense sources a
  quarter of the replica's current.

The NMOS replica is the larger because it sets the spread at -30 mA
(doc/sampler_mismatch.md). Each fold keeps the current density of a 1:1 fold
at 1:50 on both sides, so the headroom below is that of the earlier 1:25 and
2:1 sizing to within 10 mV. A floor current (40 uA into dp, 160 uA out of dn)
keeps each mirror conducting
when its replica is nearly off. Both floors reach isense as 40 uA and cancel
there. The replicas' sources come out on kelvin_p and kelvin_n, which the top
level joins to the output pair's source straps.

## Drain hold

Each half holds its replica's drain at out with an equaliser, a complementary
pair of differential pairs (the PMOS pair works below about 1.9 V, the NMOS
pair above about 1.2 V), whose output drives the gate of the fold mirror's
input device (gn, gp). The loop adjusts the mirror until it takes exactly the
replica's current at dp = out. A Miller capacitor with a nulling resistor
from the gate node to the replica's drain sets the loop's crossover.

The replica's current therefore reaches the mirror through the loop, and
before the change below isense followed the loop's closed-loop response. At
zero amplifier current, where only the floor and the replica's idle current
flow, that response peaked by 2 to 3 dB near 70 MHz (small-signal current
injected at dp and dn, schematic sampler, extracted amplifier, ff_cold,
1.6 V), and a 2 mA load step overshot by 30 % (schematic) and 35 % (extracted)
beyond the output pair's own overshoot.

### Headroom

The headroom of every device in the signal path, at ss_cold and 3.0 V (the
lowest supply and highest thresholds), as Vds / Vdsat in volts from an
operating point of the extracted amplifier with the schematic sampler
(`off`: the device carries no current at that point, as intended):

| Device | 0.8 V, +30 mA | 0.8 V, 0 mA | 0.8 V, -30 mA | 2.4 V, +30 mA | 2.4 V, 0 mA | 2.4 V, -30 mA |
|---|---|---|---|---|---|---|
| xrepp1 (PMOS replica) | 2.20 / 0.50 | 2.20 / 0.18 | 2.20 / 0.14 | 0.60 / 0.55 | 0.60 / 0.22 | 0.60 / 0.17 |
| xfloorp | 2.20 / 0.19 | 2.20 / 0.19 | 2.20 / 0.19 | 0.60 / 0.19 | 0.60 / 0.19 | 0.60 / 0.19 |
| xcn1 | 0.43 / 0.28 | 0.23 / 0.15 | 0.21 / 0.14 | 2.01 / 0.28 | 1.83 / 0.16 | 1.80 / 0.15 |
| xmn1a | 0.37 / 0.28 | 0.56 / 0.14 | 0.58 / 0.13 | 0.40 / 0.29 | 0.57 / 0.16 | 0.60 / 0.14 |
| xmn2a | 0.39 / 0.28 | 0.58 / 0.14 | 0.60 / 0.13 | 0.38 / 0.29 | 0.55 / 0.16 | 0.58 / 0.14 |
| xcn2 | 1.06 / 0.28 | 0.87 / 0.15 | 0.85 / 0.14 | 1.07 / 0.29 | 0.90 / 0.16 | 0.87 / 0.15 |
| xqp1 (PMOS pair) | 0.89 / 0.21 | 0.88 / 0.22 | 0.88 / 0.22 | off | off | off |
| xqn1 (NMOS pair) | 2.14 / 0.13 | 2.15 / 0.13 | 2.15 / 0.13 | 0.79 / 0.22 | 0.80 / 0.22 | 0.80 / 0.22 |
| xqpt (PMOS tail) | 1.16 / 0.19 | 1.17 / 0.19 | 1.17 / 0.19 | off | off | off |
| xqnt (NMOS tail) | 0.02 / 0.24 | 0.02 / 0.24 | 0.02 / 0.24 | 1.19 / 0.24 | 1.19 / 0.24 | 1.19 / 0.24 |
| xrepn1 (NMOS replica) | 0.81 / 0.11 | 0.80 / 0.13 | 0.80 / 0.30 | 2.40 / 0.14 | 2.40 / 0.15 | 2.40 / 0.30 |
| xfloorn | 0.81 / 0.24 | 0.80 / 0.24 | 0.80 / 0.24 | 2.40 / 0.24 | 2.40 / 0.24 | 2.40 / 0.24 |
| xcp1 | 1.39 / 0.13 | 1.43 / 0.15 | 1.74 / 0.30 | 0.03 / 0.24 | 0.04 / 0.25 | 0.22 / 0.35 |
| xmp1a | 0.80 / 0.13 | 0.76 / 0.14 | 0.47 / 0.30 | 0.57 / 0.15 | 0.56 / 0.16 | 0.39 / 0.31 |
| xmp2a | 0.80 / 0.13 | 0.76 / 0.14 | 0.46 / 0.30 | 0.75 / 0.15 | 0.72 / 0.16 | 0.45 / 0.31 |
| xcp2 | 0.75 / 0.13 | 0.79 / 0.15 | 1.09 / 0.30 | 0.80 / 0.15 | 0.83 / 0.17 | 1.10 / 0.31 |
| xrp1 (PMOS pair) | 0.91 / 0.21 | 0.91 / 0.21 | 0.91 / 0.22 | off | off | off |
| xrn1 (NMOS pair) | 1.91 / 0.13 | 1.91 / 0.13 | 1.92 / 0.13 | 0.80 / 0.22 | 0.80 / 0.22 | 0.80 / 0.22 |
| xrpt (PMOS tail) | 1.16 / 0.19 | 1.16 / 0.19 | 1.17 / 0.19 | off | off | off |
| xrnt (NMOS tail) | 0.02 / 0.24 | 0.02 / 0.24 | 0.02 / 0.24 | 1.19 / 0.24 | 1.19 / 0.24 | 1.19 / 0.24 |

The NMOS tails collapse at 0.8 V and the PMOS pairs turn off at 2.4 V, which
the complementary equalisers are built for. The one device of the signal path
out of saturation is xcp1, the NMOS half's cascode at 2.4 V, where the fold
mirror and its cascode share 0.6 V. The mirror itself keeps 0.15 to 0.25 V
above its saturation voltage, so the ratio holds (sampler_range), and the
cascode only loses output resistance there.

### Forms without a loop

A drain hold through which the signal current passes no loop needs a
common-gate device with its source on the replica's drain, feeding a
diode-connected mirror. Its gate must sit a gate-source voltage beyond out,
and the diode needs its own gate-source voltage of room. At ss_cold the
kit's devices at the fold mirrors' densities need 0.81 to 1.02 V (NMOS
120/1.2 um, 0.1 to 0.6 mA) and 0.83 to 1.15 V (PMOS 320/0.8 um, 0.1 to
1.2 mA) of gate-source voltage (operating points of single diode-connected
devices, mos_ss at -20 C):

| Form | Works for out | Needs | Verdict |
|---|---|---|---|
| PMOS half, PMOS common gate into an NMOS diode | above about 1.3 V | gate at out - 1.0 V, -0.2 V at 0.8 V | no |
| PMOS half, NMOS common gate folded up, sink of at least 0.64 mA on dp | below about 1.7 V | gate at out + 1.0 V, 3.4 V at 2.4 V | no |
| NMOS half, NMOS common gate from a PMOS diode | below about 1.6 V | diode at avdd - 1.16 V, under out at 2.4 V | no |
| NMOS half, PMOS common gate folded down, source of at least 1.24 mA into dn | above about 1.3 V | gate at out - 1.0 V | no |
| Complementary conveyors, both forms on each half with a class-AB split | 0.8 to 2.4 V | fold bias of 0.64 and 1.24 mA, each again at isense to cancel it: about 3.8 mA | no |
| Regulated cascode of the mirror's own type | 0.8 to 2.4 V | the signal current passes the loop again | no gain |

The complementary conveyors fit the range but not the quiescent row: 6.6 mA
today plus about 3.8 mA of fold bias is about 10.4 mA against 8 mA. The
cancelling copies would also add their own mismatch, about 0.5 % of the
-30 mA ratio for a 0.5 % error on 1.24 mA. No form without a loop fits, so
the hold stays a loop and the output copy is taken out of its peaking.

### Output copy filter

The copy devices (xmn2a/b, xmp2a to d) now take their gates from gn and gp
through rppd (xrfn 2.5 kohm, xrfp 5 kohm). A gate draws no current, so the DC
copy is unchanged and the filter adds no error and no mismatch. With the
copy's gates (about 0.9 pF on gno and 0.4 pF on gpo) each forms a pole near
70 to 80 MHz that isense follows, instead of the loop's peaking near 70 MHz. The loop's gate node also loses the copy's gate
capacitance, so the Miller capacitor takes a larger share of it and the loop
itself is better damped. The equaliser tails went from 20 to 60 uA, which
speeds the loop's slow tail and brings the settling back to what it was.

| Sampler, schematic | Worst overshoot | Where | Worst settling | Where | ss_hot, 2.4 V: switching frequency |
|---|---|---|---|---|---|
| before | 29.8 % | ff_cold, 1.6 V, 0 mA | 18.9 ns | ss_hot, 0.8 V, 0 mA | 6.39 MHz |
| copy filter, tails 60 uA | 11.5 % | ss_hot, 1.6 V, 0 mA | 20.3 ns | ss_hot, 0.8 V, 0 mA | 5.84 MHz |
| the same with the NMOS half at 1:12.5 and 4:1 | 11.8 % | ss_hot, 0.8 V, 0 mA | 21.9 ns | ss_hot, 0.8 V, 0 mA | |
| as drawn, extracted sampler (c) | 10.2 % | ss_hot, 0.8 V, 0 mA | 22.4 ns | ss_hot, 0.8 V, 0 mA | 5.65 MHz |

The first three rows are hand runs of the sampler_step deck at the four corners, 0.8, 1.6
and 2.4 V and -30, 0 and +30 mA, with the schematic sampler and every other
cell from its extraction, and the ripple bench at ss_hot, 2.4 V and 3.0 V
with the same netlists. The last row is `signoff sim signoff/babtrack.toml
sampler_step --corner tt,ss_cold,ss_hot,ff_cold` and the ripple bench at
ss_hot, 2.4 V and 3.0 V, on the drawn sampler of commit 4c6ebba. The sampler
was 34.9 % at ff_cold in the last CI run before these changes. The extra pole costs the switching loop about 1 ns of
delay, so the lowest switching frequency falls from 6.39 to 5.65 MHz with the
drawn sampler (5 MHz is its bar). The quiescent current grows from 6.62 to
7.08 mA at tt (the tails, the larger NMOS replica and its floor), and the
output impedance at 10 MHz from 1.383 to 1.394 ohm at ss_hot (the twelve
replica gates on ngate), 6 mohm under its 1.4 ohm row. The PMOS replica stays
at 1:50 for that reason.
