# Switching stage layout

![switching_stage](switching_stage.png)

The switching stage is drawn by `layout/switching_stage.tcl` from the kit's
generators, with hand-placed devices and straight wires. From left to right it
holds the Miller capacitor, the gate drivers, the two power switches and the
decoupling array. The cell is 914.3 um wide and 198.5 um high, 181,469 um2
(figure `switching_stage.area_um2` of `signoff run signoff/switching_stage.toml`
in the clean-clone CI run of 879612a),
of which the decoupling array takes about half.

- The drivers sit in two rows, PMOS above and NMOS below a channel of metal3
  tracks, one track a net, as in the sampler. The devices that drive pgate and
  ngate are placed at the right end of the rows, next to the switches, and the
  pgate and ngate tracks end on metal2 buses that run along the left edge of
  the switch arrays.
- The Miller capacitor xcmil is drawn as four 30 x 30 um MIM copies at the
  left end of the PMOS row. Its top plate (sw) and bottom plate (pgate) come
  down to the channel, so it reaches the PMOS gate bus on the pgate track.
- The PMOS switch xpsw is drawn as eight rows of 100 fingers (xpsw_1 to
  xpsw_8), the NMOS switch xnsw as three rows of 80 fingers (xnsw_1 to
  xnsw_3), all with the schematic's 10 um fingers. The rows of each switch
  share their tap rings. The PMOS rows stand above the height of the driver
  channel and the NMOS rows below it.
- The decoupling capacitor xdecap is one generated 10 x 10 um NMOS placed 680
  times (xdecap_1 to xdecap_680) in 17 rows of 40 to the right of the
  switches.

## Power wiring

Each switch row has two metal2 straps, 4 um wide, over its fingers: the source
strap over the lower half, which also takes the tap ring at the right end, and
the drain strap over the upper half. TopMetal1 stripes 6 um wide on a 16 um
pitch cross all rows. sw stripes run from the lowest NMOS row to the highest
PMOS row, and pvdd stripes over the PMOS rows and pvss stripes over the NMOS
rows alternate with them. Where a stripe crosses a strap of its own net, a
stack of metal3 to metal5 with full via arrays and TopVia1 joins the two.

TopMetal2 carries the pins. The pvdd plate covers the PMOS rows and the
decoupling array above the channel's height, the pvss plate the NMOS rows and
the array below the channel, and the sw band lies between them over the
switches, in the gap that the driver channel leaves, with a pvss strip of the
same height beside it over the array. TopMetal2 wider than 30 um needs slits
(Slt.c), so each plate is drawn as strips of at most 28 um, and the TopMetal1
stripes join the strips. A TopMetal2 line wider than 5 um keeps 5 um from any
line beside it over a run of more than 50 um (TM2.bR), so the strips of a plate
stand 5 um apart, and the band and the strip beside it stand 5 um from both
plates. The stripes meet their plate through TopVia2 wherever a strip lies over
them. The drivers' pvdd and pvss tracks reach the plates through
stacks at the right end of the channel, each on a tongue of its plate. The
decoupling array has a metal3 and a TopMetal1 stripe of each net over every
column, stacked together once a row, and the same TopVia2 joins to the plates.

## Resistance

Sheet resistances are the kit's typical values (process specification in
`libs.doc/doc/SG13G2_os_process_spec.pdf`, also in
`libs.tech/parasitics/itf/sg13g2_typ.itf`): Metal1 0.110, Metal2 to Metal5
0.088, TopMetal1 0.018 and TopMetal2 0.011 ohm/sq. The figures below are for
the metal only, from the drawn widths, with current injected evenly along a
stripe or strap (a third of its end-to-end resistance). Via arrays are left out
because each crossing has more than a hundred cuts of via2 to via4 and 18 of
TopVia1.

| Path | Geometry | Resistance |
|---|---|---|
| pvdd pin to PMOS rows | lowest plate strip (27 um high), then five pvdd stripes 6 x 89 um | 0.01 + 0.02 ohm |
| PMOS rows to sw pin | five sw stripes 6 x 89 um down to the band, band 13.5 um high | 0.02 + 0.01 ohm |
| pvss pin to NMOS rows | highest strip of the lower plate (25 um high), then four pvss stripes 6 x 34 um | 0.01 + 0.01 ohm |
| NMOS rows to sw pin | four sw stripes 6 x 34 um up to the band, band 13.5 um high | 0.01 + 0.01 ohm |
| Within a row | metal2 strap 4 um wide, at most 5 um from a stack | below 0.002 ohm |

The pin labels sit on the sw band, on the lowest strip of the pvdd plate and on
the highest strip of the lower pvss plate, each 40 um right of the switches'
left ring. Where a bond pad or bump lands on the whole plate, the first figure
of the supply rows falls away.

Every path is below the 0.1 ohm aimed at, which is a tenth of a switch's
on-resistance. Extraction is capacitance only, so these resistances are not
simulated.

## Current density

The limits are those of the process specification for 11 years at 105 C:
1 mA/um in Metal1 wider than 0.36 um (0.36 mA a line below that), 2 mA/um in
Metal2 to Metal5, 15 mA/um in TopMetal1 and 16 mA/um in TopMetal2, 0.4 mA a
via up to Via4 and 1.4 mA a TopVia1. The figures assume that one switch carries
the whole 100 mA average.

| Conductor | PMOS switch | NMOS switch | Limit |
|---|---|---|---|
| Metal1 finger strip, 0.26 um | 0.15 mA | 0.50 mA | 0.36 mA |
| Via1 in a finger (9 cuts) | 0.03 mA | 0.09 mA | 0.4 mA |
| Metal2 strap, 4 um | 0.31 mA/um | 0.96 mA/um | 2 mA/um |
| Metal2 to Metal5 stack at a crossing (about 120 cuts a layer) | below 0.1 mA a cut | below 0.1 mA a cut | 0.4 mA |
| TopVia1 at a crossing (18 cuts) | 0.14 mA | 0.43 mA | 1.4 mA |
| TopMetal1 sw stripes, 30 um in all | 3.3 mA/um | 3.3 mA/um | 15 mA/um |
| TopMetal2 sw band, 13.5 um | 7.4 mA/um | 7.4 mA/um | 16 mA/um |

The Metal1 strip carries the current of the 60 % of a finger that lies outside
its via run. In the NMOS switch that exceeds the limit for a narrow line when
the NMOS alone carries 100 mA. In operation the NMOS carries the coil current
only while pwm is low. Into the 25 ohm load that averages at most about 36 mA,
at half the supply on ff_cold (3.6 V), so its strips carry at most 0.18 mA. A stage that must carry
100 mA in the NMOS for 11 years needs via runs over most of each NMOS finger.

## Capacitors

| Capacitor | Drawn | Area | Value |
|---|---|---|---|
| xcmil, MIM | 4 x 30 x 30 um | 3,600 um2 of MIM, 3,894 um2 with its plates | 5.4 pF at 1.5 fF/um2 |
| xdecap, thick-oxide NMOS | 680 x 10 x 10 um | 68,000 um2 of gate, 86,670 um2 of array (456 x 190 um) | 300 pF |

## Device count

The merged netlist `build/merged/switching_stage.spice` holds 38 devices, as the
schematic does once its wire loads are gone: 36 transistors, xdecap as one device
with m = 680 and xcmil as one with m = 4. Its header counts 716 transistors merged
from their fingers, no finger kept apart, 684 copies joined by m and no dummies.
signoff's flat extraction (`build/signoff/switching_stage/cells/switching_stage/flat.spice`)
holds 2,035 devices, one a finger.

## Dead time

The stage's own row, `stage_falling_dead_time`, runs `benches/switching_stage.sp`:
pwm from a pulse with 1 ns edges through 300 ohm, sw through the board's coil
into 25 ohm and 100 nF at 1.6 V (64 mA), three periods of 100 ns after a first
one, with the coil started at the load's current. It reads the time a period
that sw spends below -0.4 V while pwm is low.

Values from `build/signoff/switching_stage/spec/values.csv` of
`signoff run signoff/switching_stage.toml` in the clean-clone CI run of
879612a, on the merged extraction:

| Corner | Dead time on the extracted stage |
|---|---|
| tt | 0.48 ns |
| ss_cold | 0.58 ns |
| ss_hot | 0.79 ns |
| ff_cold | 0.32 ns |

The bar is 2 ns, that of the whole circuit's falling_edge_dead_time row.
