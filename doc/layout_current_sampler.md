# Current sampler layout

![Drawn current sampler](current_sampler.png)

The sampler is drawn by `layout/current_sampler.tcl` from the kit's sg13_hv,
rppd and cap_cmim generators. As drawn at 4c6ebba it is 489.0 um wide and
68.2 um tall (33,346 um2, the figure `current_sampler.area_um2` of `signoff run
signoff/current_sampler.toml`). That is 30 % more than the 25,578 um2 of the
sampler drawn at 011a3f8 (375.1 um by 68.2 um), whose NMOS replica had six
fingers at 1:25 with a 2:1 fold. It grew with the PMOS fold mirror (20 units
of 40/0.8 um instead of 12), its input cascode xcp1 (400 um instead of
200 um) and the equaliser tails (60 uA instead of 20 uA). The PMOS row sets
the width. All coordinates below are in the cell's own um.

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

- The PMOS row holds the three compensation capacitors, the bias mirrors with
  both equalisers' tails (xqpt and xrpt), the PMOS half of the NMOS replica's
  drain equaliser, the PMOS fold mirror between xcp1_1 and xcp1_2 with xcp2 in
  its middle, the PMOS half of the PMOS replica's equaliser, xfloorp, and
  xrepp between its dummies at the right end.
- The NMOS row holds the bias devices with the tails xqnt and xrnt, the NMOS
  half of the NMOS replica's equaliser, xrepn between its dummies centred
  under xcp1_1, xfloorn, the NMOS fold mirror between the halves of xcn1 with
  xcn2 in its middle, the NMOS half of the PMOS replica's equaliser and the
  four rppd at the right end (xrzp, xrzn and the copy filters xrfp and xrfn).

Each fold mirror keeps its common-centroid order (1 1 2 1 1 1 1 2 1 1 |
1 1 2 1 1 1 1 2 1 1 in the PMOS mirror, 1 2 | 2 1 in the NMOS mirror), with a
dummy at each end. The output cascode sits in the middle and the input
cascode is split into two halves at the ends, so both sides of a mirror reach
their cascodes over the same length of track. The PMOS mirror's input side
carries four times the output side's current on a track of the same width,
so its drop is larger (see the ratio section). The copy devices xmn2a/b and
xmp2a to xmp2d take their gates from gno and gpo, which have tracks of their
own from the filters. The equalisers' sense gates on dn sit to the left of
xrepn and xcp1_1, where the dn track carries no current.

The devices are the two tables at the top of the script, one line a device.
Every lead of a transistor is drawn by one routine from its line, so a change
of count, size or order of the fold and drain-hold devices redraws their leads
with it. Drawing an instance in parts NAME_1 ... NAME_K (xcp1_1 and xcp1_2,
xcn1_1 and xcn1_2) is merged back into one device by the project's finger
merge. The replicas keep their fingers in one generated device each, three in
xrepp and twelve in xrepn (xrepp_1 to xrepp_3 and xrepn_1 to xrepn_12 in the
merged netlist).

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

At 30 mA each replica finger carries about 211 uA in the schematic sampler
at tt (the run of the gm table below), so the twelve NMOS fingers carry
2.53 mA at -30 mA and the three PMOS fingers 0.63 mA at +30 mA. A strip
between two fingers carries two fingers' current and an end strip one. The
voltage is the mean over the fingers. The via counts were read from the GDS of
4c6ebba, and each strap is measured from the end of its strip to the far edge
of its track.

| Lead | Drawn | Vias | Typical | Worst | Current | Voltage, typical (worst) |
|---|---|---|---|---|---|---|
| kelvin_n to the NMOS replica's sources | island of metal2 to metal4, 11.2 x 8.4 um, with metal1 0.72 um wide on the inner strips | via1: 46 on each of 5 inner strips, 23 on each of 2 end strips | 0.033 ohm | 0.072 ohm | 2.53 mA | 0.083 (0.184) mV |
| kelvin_p to the PMOS replica's sources | island 3.2 x 8.4 um, as above | via1: 46 on the inner strip, 23 on the end strip | 0.130 ohm | 0.290 ohm | 0.63 mA | 0.082 (0.183) mV |
| The NMOS replica's own contacts | 29 contacts a strip | | 0.586 ohm a strip | 0.759 ohm a strip | 2.53 mA | 0.227 (0.294) mV |
| The PMOS replica's own contacts | 29 contacts a strip | | 0.586 ohm a strip | 0.759 ohm a strip | 0.63 mA | 0.205 (0.266) mV |
| NMOS replica's drains to the dn track | 6 straps, metal2 0.64 x 7.0 um | 3 via1 and 4 via2 a strap | 1.04 ohm (6.2 a strap) | 2.13 ohm (12.8 a strap) | 2.53 mA | 2.6 (5.4) mV |
| PMOS replica's drains to the dp track | 2 straps, metal2 0.64 x 9.2 um | 3 via1 and 4 via2 a strap | 6.5 ohm a strap | 13.2 ohm a strap | 0.21 and 0.42 mA | 2.3 (4.6) mV |
| Fold mirror sources to the band | every source strip | 40 via1 on a strip between two fingers, 20 on an end strip | 0.225 ohm a strip | 0.500 ohm a strip | 37 uA a finger (NMOS mirror, +30 mA), 42 uA a finger (PMOS mirror, -30 mA) | alike on both sides |
| Fold mirror drains and cascode sources | metal2 0.2 um wide and 4.2 to 7.8 um long a strap, 1 um tracks | 3 via1 and 2 via2 a strap | 9.4 to 10.9 ohm a strap | 18.8 to 20.7 ohm a strap | 0.67 mA (an1, an2, +30 mA), 2.70 and 0.67 mA (ap1, ap2, -30 mA) | see the ratio section |

Both source leads are within their budgets at the worst figures. The NMOS
lead's budget is about 0.2 ohm and the PMOS lead's 0.8 ohm, each 0.5 mV at
the replica's full current. With the fingers' own contacts the mean source
drop at the worst figures is 0.48 mV (NMOS) and 0.45 mV (PMOS), still within
0.5 mV. The contacts are the larger part. The output pair's fingers are the
same finger at the same current, so in silicon they carry the same drop, but
the sampler's bench drives the replicas from the schematic amplifier, whose
fingers have none.

A source drop moves the replica's gate-source and bulk-source voltages
together, because the bulk stays on the supply, so its ratio shift is the drop
times (gm + gmb)/I. The figures come from a scratch copy of the sampler bench
that averages the ids, gm and gmb of xrepn1 and xrepp1 from 0.8 to 0.9 us,
`signoff sim CONFIG sampler --schematic --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 --at iout=0.03,-0.03 -j 1` at 4c6ebba (schematic sampler). The
shifts take each corner's own finger current, 210 to 213 uA.

| Corner | NMOS gm/I, (gm + gmb)/I at -30 mA | PMOS gm/I, (gm + gmb)/I at +30 mA | NMOS lead, typical (worst) | NMOS contacts, typical (worst) | PMOS lead, typical (worst) | PMOS contacts, typical (worst) |
|---|---|---|---|---|---|---|
| tt | 4.86, 6.03 /V | 2.37, 3.47 /V | -0.050 (-0.111) % | -0.137 (-0.177) % | -0.029 (-0.063) % | -0.071 (-0.092) % |
| ss_cold | 5.17, 6.39 /V | 2.43, 3.57 /V | -0.053 (-0.117) % | -0.145 (-0.187) % | -0.029 (-0.065) % | -0.073 (-0.094) % |
| ss_hot | 4.18, 5.23 /V | 2.04, 3.03 /V | -0.043 (-0.096) % | -0.118 (-0.153) % | -0.025 (-0.055) % | -0.062 (-0.080) % |
| ff_cold | 5.53, 6.80 /V | 2.66, 3.85 /V | -0.056 (-0.125) % | -0.155 (-0.201) % | -0.032 (-0.071) % | -0.080 (-0.103) % |

The NMOS replica's lead and contacts together cost at most -0.33 % (ff_cold,
worst figures) and the PMOS replica's -0.17 %.

The drains matter far less. A 10 ohm resistor between the NMOS replica's
drains and the rest of dn in a scratch copy of the schematic moved the ratio
at tt by -0.263 % at -30 mA, and the same on dp by -0.016 % at +30 mA. Scaled
to the mean drain drops above, the drain leads cost about -0.027 % (NMOS) and
-0.006 % (PMOS) at typical figures, and twice that at worst.

Magic's extraction (the sign-off's rc netlist of 4c6ebba) puts each NMOS
source strip between two fingers 0.91 to 0.95 ohm from kelvin_n and each end
strip 1.31 ohm, contacts included, against 0.78 and 0.98 ohm by hand. For the
PMOS replica it gives 0.92 and 1.28 ohm. Its model of the metal1 strip along
the finger holds the difference. In the rc run at tt (a scratch copy of the
sampler deck with the source nodes saved) the NMOS replica's sources sit
0.388 mV above kelvin_n at -30 mA and the PMOS replica's 0.353 mV below
kelvin_p at +30 mA, against 0.31 and 0.29 mV by hand.

## Ratio error with and without resistance

Nominal ratio error (no mismatch) at 4c6ebba, `signoff sim CONFIG sampler
--corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at iout=0.03` and the same
with `--at iout=-0.03`. rc is `signoff/current_sampler.toml`, c a scratch copy
of it with `parasitics = "c"` on signoff's own flat extraction of the same
layout. Both simulate the extracted sampler with the schematic amplifier and
comparator.

| Corner | rc, +30 / -30 mA | c, +30 / -30 mA | rc - c, +30 / -30 mA |
|---|---|---|---|
| tt | -0.148 / -0.125 % | -0.249 / +0.164 % | +0.101 / -0.289 % |
| ss_cold | -0.187 / -0.127 % | -0.287 / +0.168 % | +0.100 / -0.295 % |
| ss_hot | -0.198 / -0.096 % | -0.264 / +0.148 % | +0.066 / -0.244 % |
| ff_cold | -0.120 / -0.145 % | -0.247 / +0.187 % | +0.127 / -0.332 % |

At tt the two extractions agree within 0.10 % at +30 mA and 0.29 % at
-30 mA. A second run of both at tt gave the same figures. The c figures equal
the schematic's at every corner to the digits shown (the runs of the gm table
above), because the ratio is a DC figure.

To see where the difference comes from, each net's resistors were shorted in
turn in a copy of the rc run's netlist at tt (every piece of the net joined
into one node), and its deck was run again. The table gives the rc figure less
that run's. The other 21 nets moved it by 0.0005 % or less.

| Net | +30 mA | -30 mA |
|---|---|---|
| kelvin_p | -0.130 % | +0.001 % |
| kelvin_n | +0.002 % | -0.251 % |
| dp | -0.015 % | 0.000 % |
| dn | 0.000 % | -0.030 % |
| an1, an2 | +0.067, -0.071 % | 0.000, 0.000 % |
| ap1, ap2 | 0.000, 0.000 % | +0.077, -0.042 % |
| gn | +0.208 % | -0.054 % |
| avdd, vss | +0.024, +0.023 % | -0.024, +0.029 % |
| vbn | -0.004 % | +0.004 % |
| isense | -0.003 % | 0.000 % |

The rows add up to the rc - c difference at tt within 0.001 %. What they
show:

- At -30 mA the NMOS replica's source lead is -0.25 % of the -0.29 %, and by
  the hand figures about three quarters of its drop is the fingers' own
  contacts. The rest comes mostly from gn and dn, and the PMOS fold's drain
  nets give part of it back.
- At +30 mA the PMOS replica's source lead gives -0.13 %, but gn gives
  +0.21 %, so the rc run reads above the c run there.
- The PMOS replica's drain equaliser drives gn with currents that balance only
  at the node. xqp2 and xqpl1m (x = 445.4 and 432.1, PMOS row) source 61 uA
  into gn at tt and xqnl2 (x = 367.8, NMOS row) sinks it. xrfn takes gn at
  x = 387.5, on that path, while the mirror's own gates take gn left of xqnl2,
  where the track carries no current. In the rc run at tt the gn end of xrfn
  sits 0.36 mV above the mean gate voltage of xmn1a and xmn1b at both
  currents, so the copy runs with more gate drive than the input side.
- gp has no such path. Its equaliser devices sit left of every gp gate and of
  xrfp, so gp is not in the table.
- Each fold mirror's current follows its drain voltage, by 0.015 % a mV for
  the NMOS mirror and 0.011 % a mV for the PMOS mirror (10 ohm in each side's
  drain lead in scratch copies of the schematic at tt). In the rc run at tt
  the NMOS mirror's drains sit 4.6 mV (an1) and 4.7 mV (an2) from their
  cascodes' sources at +30 mA, as a mean over the fingers, and the pair
  cancels within 0.005 %. The PMOS mirror's drains sit 6.6 mV (ap1) and
  3.3 mV (ap2) from theirs at -30 mA, and the pair leaves +0.035 %.

The 30-seed row at tt (the sign-off run below) reads the band -2.31 to
+2.16 % at -30 mA (sigma 0.75 %) and -2.17 to +1.40 % at +30 mA (sigma
0.60 %). On the capacitance-only flat extraction the same seeds give -2.03 to
+2.46 % at -30 mA and -2.27 to +1.30 % at +30 mA, the same sigmas moved by the
nominal differences above. The merged netlist draws mismatch once for each
schematic instance, where the flat extractions draw it once for each finger,
and it takes the seeds' numbers in another order, so its band is another
sample. It gives -2.02 to +1.67 % at -30 mA (sigma 0.62 %) and -2.07 to
+1.81 % at +30 mA (sigma 0.65 %). These two ran as `signoff sim CONFIG sampler
--corner tt --samples 30 --at iout=0.03,-0.03 -j 1` at 4c6ebba, on the c copy
and on a copy with `extracted = "build/merged/current_sampler.spice"`.

## Extraction and cost

| | rc | c |
|---|---|---|
| Devices in the flat extraction | 288 (281 transistor fingers with the dummies, 4 rppd, 3 MIM) | 288 |
| Resistors | 4,035, of which 120 of 1 Gohm or more join pieces of a net through the well or tie floating pieces to ground | 4 ties of 1e15 ohm |
| Capacitors | 1,308 | 344 |
| Magic's extraction, one thread | 26.4 s | 6.4 s |
| `signoff extract CONFIG current_sampler -j 1`, LVS included | 31.6 s | 6.7 s |
| One sampler run at tt, +30 / -30 mA, default matrix | 43.3 / 42.3 s | 12 to 15 / 9 to 14 s |
| The same with KLU | 16.0 / 14.3 s | 16 / 11 to 12 s |

The counts are those of the sign-off run's rc netlist
(build/signoff/current_sampler/netlists/current_sampler.spice) and of
`signoff extract` on the c configuration, at 4c6ebba. Magic's resistance
extraction does not give the same network twice on this layout. Four
extractions of the same GDS wrote 4,033 to 4,036 resistors, all the difference
on an2, and 1,308 to 1,313 capacitors. The rc ratio at tt and +30 mA moved by
less than 0.0001 % between three of them.

The run times are ngspice's user time alone, one thread, on the decks that
signoff wrote at 4c6ebba, while the machine's other cores were busy. The c
runs were timed twice, and the spread is that load. KLU gave the same figures
to ten digits on both netlists. It takes about a third of the default
matrix's time on the rc netlist and saves nothing on the c netlist.

A whole `signoff run signoff/current_sampler.toml -j 1` at 4c6ebba took
17 min 43 s of wall time and 1,055 s of user time, 16.3 min of it in the 60
runs of the row. The 60 runs of the same row took 11.0 min on the c flat
extraction and 5.1 min on the merged netlist (the two `signoff sim` runs
above, extraction included).

## Sign-off

`signoff run signoff/current_sampler.toml -j 1` at 4c6ebba ends in SIGNOFF
PASS with no DRC error, LVS matching uniquely (58 devices after parallel
fingers are joined, 34 nets and 9 ports) and sampler_ratio_error met on both
currents (the bands above).

## Ports

| Port | Where | Layer |
|---|---|---|
| pgate, ngate, out, isense, ib_smp | left end of own channel track | metal3 |
| kelvin_p | middle of xrepp's island, x = 482.98 | metal2 |
| kelvin_n | middle of xrepn's island, x = 222.26 | metal2 |
| avdd | PMOS spine at the middle of the PMOS fold mirror, x = 318.56 | metal3 |
| vss | NMOS spine at the middle of the NMOS fold mirror, x = 308.08 | metal3 |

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
