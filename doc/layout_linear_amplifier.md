# Linear amplifier layout

![Drawn linear amplifier](linear_amplifier.png)

The amplifier is drawn by `layout/linear_amplifier.tcl` from the kit's
sg13_hv, rppd and cap_cmim generators, in the same way as the sampler. It is
273,420 um2 (the figure `linear_amplifier.area_um2` of the clean-clone CI run
of 5d7466a); it was 508.2 um wide and 513.6 um tall (260,991 um2) on commit
1ab5a50, before ngate's Miller capacitance became four capacitors of 27 um. All coordinates below are in the cell's own um, with x from 0
to 508.18 and y from -98.38 to 415.2.

The cell has three bands, bottom up:

- The output pair along the bottom edge, which is the edge that faces the
  sampler. The NMOS row (xmon1 to xmon10) lies along that edge, the PMOS row
  (xmop1 to xmop10) above it, and the vss, out and avdd buses between the two
  rows.
- The rest of the amplifier in one PMOS row and one NMOS row around a metal3
  channel, drawn as in the sampler. The class-AB control (xm25 in the PMOS row,
  xm26 in the NMOS row) stands at the left end, above the risers that bring
  pgate and ngate up from the output rows. The Miller capacitors are at the
  right end of the PMOS row, with their rppd resistors below them at the right
  end of the NMOS row.
- The snubber (xzc_1 to xzc_151 and xzr) along the top edge, the far edge from
  the sampler.

## Matching

- Each input pair is a cross-coupled quad in one row, A B B A (xm1_1, xm2_1,
  xm2_2, xm1_2 and xm3_1, xm4_1, xm4_2, xm3_2), with a dummy at each end. The
  four halves sit at one height, so the quad cancels a linear gradient in
  both directions. xm3 and xm4 share one n-well on ptail with their dummies and
  xgs.
- The summing-stage mirrors are interleaved in one group between two dummies:
  xm15_1, xm16_1, xm15b_1, xm16b_1, xm16b_2, xm15b_2, xm16_2, xm15_2. The fold
  mirror is drawn as xm19_1, xm20_1, xm20_2, xm19_2 between two dummies.
- Every dummy has its four terminals on one net (avdd, ptail or vss), so LVS
  and the finger merge leave it out.

## Output pair

Each of the twenty instances is the sampler's replica finger (10 um at 0.5 um,
gates upright) drawn 15 times, on a pitch of 15.76 um, so both rows run from
x = 20 to x = 177.6. Drains and sources leave each device towards the buses on
metal2 straps 0.5 um wide. Sources land on the nearer supply bus, and drains
pass under it to the out bus. Each strap lands on its bus through 11 via2 cuts.
The gates are taken from every finger on the far side of each row to a metal2
gate line, which runs left to a metal4 riser.

Each bus is 12 um wide and 158.6 um long (x = 19.5 to 178.1) on metal3, metal4
and metal5, joined by 770 via3 and 770 via4 cuts along its middle. The out,
avdd and vss port labels sit at the middle of the buses (x = 98.8), where the
top level is expected to join them.

| Bus | y (um) | Straps landing |
|---|---|---|
| avdd | -60.08 to -48.08 | PMOS sources and n-well rings |
| out | -72.68 to -60.68 | PMOS drains from above, NMOS drains from below |
| vss | -85.28 to -73.28 | NMOS sources and tap rings |

### Wiring resistance

Extraction is capacitance only, so the resistance of the output path is
estimated by hand. We use the kit's sheet resistances (0.110 ohm/sq for
Metal1 and 0.088 ohm/sq for Metal2 to Metal5) from
`libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs`, and 9 ohm per
Via1 to Via4 cut from `libs.tech/parasitics/itf/sg13g2_typ.itf`.

The pair's current is taken to be spread evenly over the 20 instances. An
inner strap carries two fingers' current and an end strap one finger's, so
each side of the pair behaves as 75 equal straps in parallel. Each bus is fed
from its middle, and current enters it evenly along its length. Each half
(79.3 um of three layers in parallel, 12 um wide) is 0.194 ohm end to end,
which counts for 0.032 ohm averaged over the devices.

| Path | Strap part | Each strap | Bus | Total |
|---|---|---|---|---|
| Output drains to out | finger 0.59, 16.9 um of strap 2.97, 11 via2 0.82, via1 0.38 ohm | 4.75 ohm, 0.063 ohm for 75 | 0.032 ohm | 0.096 ohm |
| avdd to the PMOS sources | finger 0.59, 4.3 um of strap 0.75, 11 via2 0.82, via1 0.38 ohm | 2.53 ohm, 0.034 ohm for 75 | 0.032 ohm | 0.066 ohm |
| vss to the NMOS sources | as for avdd | 2.53 ohm, 0.034 ohm for 75 | 0.032 ohm | 0.066 ohm |

Every path is within the 0.1 ohm aim, the drain path by little. The drain
straps must cross a supply bus, which is most of their length. The device at
either end of a row sees 0.048 ohm of bus against 0.032 ohm on average.

### Current density

The limits are those of the SG13G2 process specification for 11 years at
105 C: 1 mA/um in Metal1 and 2 mA/um in Metal2 to Metal5. At 60 mA of average
current in one side of the pair, each instance carries 6 mA and each finger
0.4 mA.

| Conductor | Width | Current at 60 mA | Density | Limit |
|---|---|---|---|---|
| Inner strap, Metal2 | 0.5 um | 0.8 mA | 1.6 mA/um | 2 mA/um |
| End strap, Metal2 | 0.4 um | 0.4 mA | 1.0 mA/um | 2 mA/um |
| Finger stripe, Metal1 (about a third of the finger current beside the strap) | 0.3 um | 0.26 mA | 0.85 mA/um | 1 mA/um |
| Bus, fed from its middle, Metal3 to Metal5 | 3 x 12 um | 30 mA each way | 0.83 mA/um | 2 mA/um |
| Bus, fed from one end | 3 x 12 um | 60 mA | 1.67 mA/um | 2 mA/um |

The Metal1 stripe ends at the edge of the diffusion, so the strap carries the
whole finger current from there on.

### Kelvin points for the replicas

The replicas' sources must sit within 0.5 mV of the output pair's sources at
30 mA (about 17 mohm of shared path). Tied at the supply pins they would see
the whole 0.066 ohm above, or 2.0 mV. They are to be tapped instead from the
output pair's own source straps, in the gap between the ring and the supply
bus, at the two points along the bus where the bus voltage equals its average
over the devices (42 % of the half-length from the middle):

| Replica | Strap | x (um) | y (um) |
|---|---|---|---|
| PMOS (avdd side) | xmop3, source stripe 13 | 64.24 | -47.5 |
| PMOS (avdd side) | xmop8, source stripe 1 | 132.48 | -47.5 |
| NMOS (vss side) | xmon3, source stripe 13 | 64.24 | -85.85 |
| NMOS (vss side) | xmon8, source stripe 1 | 132.48 | -85.85 |

The two points of each side are joined by the sense wire, so the replica's
source sits at their average. Between a tap and the diffusion edge there is
1.2 um of strap (0.22 ohm) carrying 0.4 mA at 30 mA, or 0.09 mV. The drop
along the finger stripe and its via1 cuts is the same in the replica's own
fingers, which carry the same current per finger. Counted as well, the
stripe brings the difference to 0.32 mV (10.7 mohm shared), still within
0.5 mV. Only the top level builds these connections.

## Snubber

The 151 units of 30 um are placed on a 33.2 um grid, 14 columns wide and 11
rows high (the top row holds 11). Bottom plates are joined on metal5 and top
plates on TopMetal1 by bridges between neighbours. xzr sits under the first
column with zn on its upper bar and out on its lower bar. Out reaches it from
the out bus through a TopMetal2 trunk 6 um wide, and a second trunk returns the
bottom plates and xzr's tap ring to the vss bus.

The snubber holds 135,900 um2 of MIM, and the cell 139,216 um2 with the
Miller capacitors. That is 80 % of the kit's recommended maximum of
174,800 um2 of MIM per chip (rule MIM.gR, which the sign-off DRC does not run).

Before it was drawn we checked its value against the light-load rows, with
`signoff sim signoff/babtrack.toml stability --corner ff_cold` in scratch
copies of commit b7494ac with the amplifier still simulated as its schematic
(no layout key in that configuration) and without its wire loads:

| xzc | 20 pF and 250 ohm, 0.8 / 1.6 / 2.4 V | 20 pF alone, 0.8 / 1.6 / 2.4 V | Worst |
|---|---|---|---|
| m = 151 (205 pF) | 51.8 / 50.6 / 49.6 deg | 50.6 / 49.3 / 48.4 deg | 48.4 deg, met |
| m = 110 (150 pF) | 46.7 / 45.7 / 45.0 deg | 45.3 / 44.3 / 43.6 deg | 43.6 deg, missed |

The smaller snubber would miss phase_margin_light_load (at least 45 deg) by
1.4 deg, so the schematic's 205 pF is drawn.

## Devices and sign-off

The finger merge (`make build/merged/linear_amplifier.spice`) gives 76
devices, as many as the schematic: 70 transistors merged from their fingers,
three rppd, and three MIM devices with m (xccp, xccn with m = 4, xzc with
m = 151). No finger is kept apart, 155 capacitor copies are joined by m and 8
dummies are left out. Magic's flat extraction in the sign-off holds 905
devices. ngate's Miller capacitance is four 27 um capacitors (4.4 pF) rather
than the first 3.8 pF, because the drawn output gates and fold nodes cost the
wake-up overshoot (design_failures.md).

`signoff run signoff/linear_amplifier.toml` in the clean-clone CI run of
5d7466a ends in SIGNOFF PASS: no DRC error, 76 devices and 10 ports matched by
LVS, and the row amplifier_phase_margin met on the extracted netlist (59.0 deg
at worst, ff_cold).

| Corner | Phase margin at 1.6 V, 25 ohm and 20 pF |
|---|---|
| tt | 61.1 deg |
| ss_cold | 64.6 deg |
| ss_hot | 64.5 deg |
| ff_cold | 57.0 deg |

## Ports

| Port | Where | Layer |
|---|---|---|
| inp, inn, pgate, ngate, ib_amp, en, en_b | own channel track, at its first strap | metal3 |
| out, avdd, vss | middle of own bus, x = 98.8 | metal3 |

## Drawing hazards

- At l = 0.4 um the finger pitch is 0.78 um, and straps on both sides of the
  gate strap would be 0.19 um from it (M2.b). The single-finger switches at
  that length bring their drain and source out of the ring on metal2 before
  they turn to the channel.
- A via at the end of a 0.2 um strap needs 0.05 um of metal2 beyond the cut
  (M2.c1), so the gate and ring straps of the output rows start 0.15 um past
  their vias.
- The resistor routine taken from the sampler returned the lower end 0.75 um
  from the resistor's centre, which lies inside the metal2 bar of any rppd
  wider than 1 um and shorted cp1 to pgate and cn1 to ngate. The return now
  clears the bar by 0.3 um.
