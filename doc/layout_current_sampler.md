# Current sampler layout

![Drawn current sampler](current_sampler.png)

The sampler is drawn by `layout/current_sampler.tcl` from the kit's sg13_hv,
rppd and cap_cmim generators. It is 375.1 um wide and 68.2 um tall
(25,578 um2, the figure `current_sampler.area_um2` of `signoff run
signoff/current_sampler.toml` at 011a3f8), 5 % more than the 24,250 um2 of
the sampler drawn before (368.5 um by 65.8 um at 015d9db). All coordinates below are in the cell's own um.

Its ratio is set by the voltage on a few leads, so the sampler's own
configuration judges sampler_ratio_error on Magic's extraction with resistance
(`parasitics = "rc"`). The whole circuit still simulates the project's merged,
capacitance-only netlist of the same layout.

## Floor plan

PMOS devices stand in one row above a metal3 routing channel and NMOS devices
in one row below it, as in the other drawn cells. Drains, gates and foreign
bulks reach their channel track on one straight strap each, metal2 from the
PMOS row and metal4 from the NMOS row. Sources on a supply or a Kelvin pin
never enter the channel:

- A metal2 band covers the far part of every finger in each row. Every source
  strip on avdd or vss joins it through a via1 column along the strip (two
  columns where both neighbouring strips are drains), and every tap ring
  through a via1 row on its far side.
- Beyond the far tap rings each band carries metal3 and metal4 as well, 3.5 um
  wide and joined by via2 and via3 arrays (the spine). The avdd and vss labels
  sit on the spines, in the middle of their fold mirrors.
- Each replica has an island of its own in the band, metal2 to metal4 over its
  fingers, which is its Kelvin pin (kelvin_p over xrepp, kelvin_n over xrepn).
  The supply band passes round it beyond the tap ring.

Nets of signal current (dp, dn, an1, an2, ap1, ap2) have 1 um tracks at the
edges of the channel next to their own row, from the edge inwards ap1, ap2,
dp at the top and an1, an2, dn at the bottom. Their straps are short, those of
the NMOS row reach them on metal2 alone, and their strips leave through a via1
column over the last micron of the strip rather than one cut.

Along the rows, from the left:

- The PMOS row holds the three compensation capacitors, the bias mirrors, the
  PMOS half of the NMOS replica's drain equaliser, the PMOS fold mirror
  between xcp1_1 and xcp1_2 with xcp2 in its middle, the PMOS replica's
  equaliser, xfloorp, and xrepp between its dummies at the right end.
- The NMOS row holds the bias devices, the NMOS half of the NMOS replica's
  equaliser, xrepn between its dummies centred under xcp1_1, xfloorn, the NMOS
  fold mirror between the halves of xcn1 with xcn2 in its middle, the PMOS
  replica's equaliser and the two rppd at the right end.

Each fold mirror keeps its common-centroid order (1 1 2 1 1 2 | 2 1 1 2 1 1 in
the PMOS mirror, A B | B A in the NMOS mirror). The output cascode sits in the
middle and the input cascode is split into two halves at the ends, so both
sides of a mirror reach their cascodes over the same length of track. The
equalisers' sense gates on dn sit to the left of xrepn and xcp1_1, where the
dn track carries no current.

The devices are the two tables at the top of the script, one line a device.
Every lead of a transistor is drawn by one routine from its line, so a change
of count, size or order of the fold and drain-hold devices redraws their leads
with it. Drawing an instance in parts NAME_1 ... NAME_K (xcp1_1 and xcp1_2,
xcn1_1 and xcn1_2) is merged back into one device by the project's finger
merge, and the replicas keep their nine fingers in one generated device each,
as before (xrepp_1 to xrepp_3 and xrepn_1 to xrepn_6 in the merged netlist).

## Leads

The sheet and via resistances come from the kit's Magic technology file,
section extract, style ngspice. The typical figures are its default variant,
which the sign-off's extraction uses at every corner, and the worst figures
its hrhc variant.

| Layer | Typical | Worst |
|---|---|---|
| Metal1 | 110 mohm/sq | 135 mohm/sq |
| Metal2 to Metal5 | 88 mohm/sq | 103 mohm/sq |
| Diffusion contact | 17 ohm a cut | 22 ohm a cut |
| Via1 to Via4 | 9 ohm a cut | 20 ohm a cut |

At 30 mA each replica finger carries 211 uA (the schematic sampler at tt,
below), 1.27 mA in the six NMOS fingers at -30 mA and 0.63 mA in the three
PMOS fingers at +30 mA. A strip between two fingers carries two fingers'
current and an end strip one. The voltage is the mean over the fingers.

| Lead | Drawn | Vias | Typical | Worst | Current | Voltage, typical (worst) |
|---|---|---|---|---|---|---|
| kelvin_n to the NMOS replica's sources | island of metal2 to metal4, 5.9 x 8.4 um, with metal1 0.72 um wide on the inner strips | via1: 46 on each of 2 inner strips, 23 on each of 2 end strips | 0.065 ohm | 0.145 ohm | 1.27 mA | 0.083 (0.183) mV |
| kelvin_p to the PMOS replica's sources | island 3.2 x 8.4 um, as above | via1: 46 on the inner strip, 23 on the end strip | 0.130 ohm | 0.290 ohm | 0.63 mA | 0.083 (0.183) mV |
| The replica fingers' own contacts | 29 contacts a strip | | 0.586 ohm a strip | 0.759 ohm a strip | as above | 0.206 (0.267) mV |
| NMOS replica's drains to the dn track | 3 straps, metal2 0.64 x 7.0 um | 3 via1 and 4 via2 a strap | 2.07 ohm (6.2 a strap) | 4.26 ohm | 1.27 mA | 2.6 (5.4) mV |
| PMOS replica's drains to the dp track | 2 straps, metal2 0.64 x 9.2 um | 3 via1 and 4 via2 a strap | 6.5 ohm a strap | 13.2 ohm a strap | 0.21 and 0.42 mA | 2.3 (4.6) mV |
| Fold mirror sources to the band | every source strip | 40 via1 a strip | 0.225 ohm a strip | 0.500 ohm a strip | 56 uA a finger (NMOS mirror, +30 mA) | same on both sides |
| Fold mirror drains and cascode sources | metal2 0.2 um wide and 4.2 to 7.8 um long a strap, 1 um tracks | 3 via1 and 2 via2 a strap | 9.4 to 10.6 ohm a strap | 18.8 to 20.7 ohm a strap | 0.67 mA (an1, an2, +30 mA), 1.35 and 0.67 mA (ap1, ap2, -30 mA) | same on both sides |

Both source leads are within their budgets of 0.4 ohm (NMOS) and 0.8 ohm
(PMOS) at the worst figures, and within 0.5 mV at the replica's full current.
The fingers' own contacts are the larger part. The output pair's fingers are
the same finger at the same current, so in silicon they carry the same drop,
but the sampler's bench drives the replicas from the schematic amplifier,
whose fingers have none.

A source drop moves the replica's gate-source and bulk-source voltages
together, because the bulk stays on the supply, so its ratio shift is the drop
times (gm + gmb)/I. The figures come from a scratch copy of the sampler bench
that averages the ids, gm and gmb of xrepn1 and xrepp1 from 0.8 to 0.9 us,
`signoff sim ... --schematic --samples 0` at each corner (schematic sampler,
a9b90dc):

| Corner | NMOS gm/I, (gm + gmb)/I at -30 mA | PMOS gm/I, (gm + gmb)/I at +30 mA | NMOS lead, typical (worst) | NMOS contacts | PMOS lead, typical (worst) | PMOS contacts |
|---|---|---|---|---|---|---|
| tt | 4.86, 6.03 /V | 2.37, 3.47 /V | -0.050 (-0.111) % | -0.124 % | -0.029 (-0.064) % | -0.071 % |
| ss_cold | 5.17, 6.39 /V | 2.43, 3.57 /V | -0.053 (-0.117) % | -0.131 % | -0.030 (-0.066) % | -0.073 % |
| ss_hot | 4.18, 5.23 /V | 2.04, 3.03 /V | -0.043 (-0.096) % | -0.107 % | -0.025 (-0.056) % | -0.062 % |
| ff_cold | 5.53, 6.80 /V | 2.66, 3.85 /V | -0.056 (-0.125) % | -0.140 % | -0.032 (-0.071) % | -0.079 % |

The drains matter far less. A 10 ohm resistor between the replicas' drains and
the rest of dn in a scratch copy of the schematic moved the ratio at tt by
-0.13 % at -30 mA, and the same on dp -0.016 % at +30 mA, so the drain leads
above cost about -0.025 % (NMOS) and -0.006 % (PMOS) at typical figures.

Magic's extraction puts each inner source strip 0.91 ohm and each end strip
1.26 to 1.28 ohm from its Kelvin label, contacts included, against 0.78 and
0.98 ohm by hand. Its model of the metal1 strip along the finger holds the
difference. In the rc run at tt the NMOS replica's sources sit 0.357 mV above
kelvin_n at -30 mA and the PMOS replica's 0.353 mV below kelvin_p at +30 mA.

## Ratio error with and without resistance

Nominal ratio error (no mismatch), `signoff sim CONFIG sampler --corner CORNER
--samples 0 --at iout=0.03,-0.03` at a9b90dc. rc is
`signoff/current_sampler.toml`, c a scratch copy of it with `parasitics = "c"`
on signoff's own flat extraction of the same layout. Both simulate the
extracted sampler with the schematic amplifier and comparator.

| Corner | rc, +30 / -30 mA | c, +30 / -30 mA | rc - c, +30 / -30 mA |
|---|---|---|---|
| tt | -0.414 / -0.104 % | -0.276 / +0.124 % | -0.138 / -0.228 % |
| ss_cold | -0.487 / -0.110 % | -0.337 / +0.129 % | -0.150 / -0.239 % |
| ss_hot | -0.454 / -0.086 % | -0.317 / +0.109 % | -0.137 / -0.195 % |
| ff_cold | -0.405 / -0.115 % | -0.257 / +0.145 % | -0.148 / -0.260 % |

At tt both currents are within 0.3 % of the capacitance-only figure. At tt
the c figures equal the schematic's to four digits, because the ratio is a DC
figure. On the sampler drawn before (9fe3f0e) the rc run read -5.1 % at
+30 mA and -11.6 % at -30 mA.

To see where the difference comes from, each net's resistors were shorted in
turn in a copy of the rc run's netlist at tt, and its deck was run again. The
table gives the rc figure less that run's.

| Net | +30 mA | -30 mA |
|---|---|---|
| kelvin_p | -0.129 % | 0.000 % |
| kelvin_n | +0.002 % | -0.231 % |
| dp | -0.013 % | 0.000 % |
| dn | 0.000 % | -0.032 % |
| an1, an2 | +0.096, -0.102 % | 0.000, 0.000 % |
| ap1, ap2 | 0.000, 0.000 % | +0.043, -0.036 % |
| avdd, vss | +0.008, +0.009 % | +0.013, +0.009 % |
| isense | -0.004 % | 0.000 % |

The replicas' sources account for nearly all of it, and about two thirds of
that is the fingers' contacts. The fold mirrors' drain nets each move the
ratio by 0.04 to 0.1 %, because each mirror's current follows its drain
voltage (0.022 % a mV for the NMOS mirror and 0.011 % for the PMOS one, from
10 ohm in scratch copies of the schematic at tt), but both sides are drawn
alike and the pairs cancel within 0.007 %.

The 30-seed row at tt (the sign-off at 011a3f8) reads -3.80 % at -30 mA, the
band -3.80 to +2.90 % (sigma 1.12 %), and -2.80 to +1.74 % at +30 mA. On the
capacitance-only flat extraction the same seeds give -3.59 to +3.14 % at
-30 mA, the same sigma moved by the 0.23 % above, and on the merged netlist,
which draws mismatch once for each schematic instance, -3.34 to +3.56 %
(sigma 1.15 %). The flat extraction draws it once for each finger.

## Extraction and cost

| | rc | c |
|---|---|---|
| Devices in the flat extraction | 192 (187 transistor fingers, 2 rppd, 3 MIM) | 192 |
| Resistors | 2,910, of which 136 of 1 Gohm or more tie wells and floating pieces | 2 ties of 1e15 ohm |
| Capacitors | 1,113 | 294 |
| Magic's extraction, one thread | 12.1 s | 4.5 s |
| One sampler run at tt, +30 / -30 mA, default matrix | 21.5 / 16.5 s | 6.4 / 5.9 s |
| The same with KLU | 9.5 / 7.6 s | 6.1 / 4.7 s |

The run times are ngspice alone on the decks that signoff wrote at a9b90dc.
KLU gave the same figures to ten digits, so the sampler's configuration
solves with it. A whole `signoff run signoff/current_sampler.toml -j 3` took
7 min 23 s of wall time and 1,295 s of user time with the default matrix
(a9b90dc) and 4 min 26 s and 751 s with KLU (011a3f8). The 60 runs of the row
cost about 11 core-minutes, against 6.2 on the merged netlist in the
clean-clone run of 5d7466a (cpu_time.md).

## Sign-off

`signoff run signoff/current_sampler.toml -j 3` at 011a3f8 ends in SIGNOFF
PASS with no DRC error, LVS matching uniquely (56 devices after parallel
fingers are joined, 32 nets and 9 ports) and sampler_ratio_error met at
-3.80 %.

## Ports

| Port | Where | Layer |
|---|---|---|
| pgate, ngate, out, isense, ib_smp | left end of own channel track | metal3 |
| kelvin_p | middle of xrepp's island, x = 369.06 | metal2 |
| kelvin_n | middle of xrepn's island, x = 179.78 | metal2 |
| avdd | PMOS spine at the middle of the PMOS fold mirror, x = 242.56 | metal3 |
| vss | NMOS spine at the middle of the NMOS fold mirror, x = 232.56 | metal3 |

The Kelvin labels are on metal2, on the same metal as the via1 columns, so
that no via array stands between the label and the fingers in the extraction.
The islands carry metal3 and metal4 for the top level to land on. Each label
sits in a gap of its via arrays, on a square of its own metal.

## Drawing hazards

- A port label placed on a point over a via array becomes a label on another
  layer with no pin shape, and the GDS then reads back with no ports at all.
  Every label is on a 0.3 um square of its metal, clear of the via arrays.
- On the 1 um finger of xbn2 the generator's metal1 strip is 0.26 um wide and
  ends 0.015 um past the last via1 cut, which fails V1.c1. Every single via1
  column on a source strip gets metal1 0.3 um wide.
- Two resistor cut-outs of the band left a metal2 sliver 0.1 um wide between
  the rppd (M2.a). The cut-outs now overlap across the 0.3 um gap.
- The tap ring's metal1 is 0.16 um wide and 0.21 um from the gate bar, so the
  via1 row that ties it to the band widens it outwards only.
