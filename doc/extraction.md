# The project's own extraction of the drawn cells

Every configuration simulates the five drawn cells (sampler, comparator,
amplifier, switching stage and bias cell) from `build/merged/CELL.spice`,
which `make layout` writes after it draws each cell, and which the
`extracted` key of each `[[cell]]` names. signoff matches
that netlist against the schematic (LVS) and holds it to at least half of the
capacitance of its own flat Magic extraction; the rest of its checks (DRC, LVS
of the GDS) are unchanged. The one exception is the sampler's own
configuration, which judges its ratio row on signoff's flat extraction with
wire resistance (layout_current_sampler.md).

## Why

Magic extracts a transistor of ng fingers as ng devices, and every device costs
each whole-circuit run one PSP evaluation at every Newton step. The flat
extraction held 192 devices for the sampler's 67 instances and 54 for the
comparator's 18, so the whole circuit's netlists held 389 devices where the
schematic has 226. The ripple run at tt and 1.6 V took 285 s of CPU on the
flat extraction (one run alone on this machine), against 168 s for the same
deck on the schematic (bench_start.md), with about the same number of Newton
iterations. CPU time decides whether CI fits its budget (cpu_time.md).

## How

1. `layout/extract.tcl` extracts the drawn cell with Magic hierarchically, with
   the settings of a flat LVS extraction (no resistance, every capacitance,
   cthresh 0). Each generated device stays a subcell named after its
   schematic instance, so its fingers can be told from its neighbours'.
2. `scripts/merge_fingers.tcl` flattens that netlist onto the cell's nets and
   writes one subcircuit in the schematic's port order:
   - where the schematic has an instance of the same name with as many
     fingers, the fingers become one device in the schematic's own form (total
     w, ng) with the extracted junction areas and perimeters summed over the
     fingers, each finger's drain side counted on the device's drain;
   - where the schematic draws the fingers as instances of their own (the
     sampler's PMOS and NMOS replicas, three and six of them), each finger stays
     a device;
   - an instance drawn in parts NAME_1 ... NAME_K (the halves of a
     common-centroid pair, the rows of a power switch) is one device of all
     their fingers, and the copies NAME_1 ... NAME_M of an instance with m=M
     (capacitor banks, the decoupling array) are one device with m;
   - each device keeps its schematic instance's name, so a bench that reads a
     device by name (@n.xdut.xbias.xoa) reads the same device in the
     extraction (tests/probes.test checks every such probe);
   - devices with every terminal on one net (the dummies) are left out, as
     LVS leaves them out;
   - every transistor gets `pre_layout=0`, as in signoff's own extracted
     netlists, so that the kit leaves out the overlap and fringe capacitance
     that the extracted capacitors already hold;
   - every capacitor is kept on the parent's nets, those between the same two
     nets summed, and those with both ends on one net dropped;
   - a net that only capacitors reach (the body under the blocking layer of
     each rppd resistor) is folded into its neighbours by the star-mesh
     transform, exact for capacitors, because with no DC path it left the
     matrix singular at one corner (design_failures.md, extraction).
   A finger count that differs from the schematic's ng, fingers that are not in
   parallel once the straps join them, a resistor, or an unreadable value stop
   the build.

Mismatch is drawn once per instance of the kit's transistor, and copies made
with ng share one draw, so the merged netlist draws exactly as the schematic
does: once per schematic instance. The flat extraction drew once per finger,
which gave each transistor of several fingers less spread than its schematic instance.

## What it gives

| Cell | Flat extraction, devices | Merged, devices | Capacitance, flat / merged |
|---|---|---|---|
| current_sampler | 192 | 67 (53 merged transistors, 9 replica fingers, 3 MIM, 2 rppd; 8 dummies out) | 1566.5 / 1547.7 fF |
| current_comparator | 54 | 18 (4 dummies out) | 321.9 / 317.8 fF |
| linear_amplifier | 905 | 76 (70 merged transistors, 3 rppd, 3 MIM banks with m; 8 dummies out) | 5126.7 / 5094.2 fF |
| switching_stage | 2035 | 38 (the switches in 8 and 3 rows, the 680 decap copies and 4 Miller copies each one device) | 19583.2 / 19620.0 fF |
| bias_cell | 30 | 21 (6 dummies out, 2 of them resistors) | 195.4 / 166.2 fF |

With the top level's decoupling and its eight wire loads, the whole circuit's
netlists hold 229 devices against the budget of 450; Magic's flat extraction
of the same five cells holds 3216. The figures of the three cells drawn last
come from the clean-clone CI run of 5d7466a, where signoff matched each merged
netlist against its schematic.

Device counts are those of the netlists that the whole circuit simulates.
Both capacitances come from the clean-clone CI run of 7d595b8 (signoff's flat
extraction of the GDS, and `build/merged/`). The merged total is about 1 %
lower, where both ends of a capacitor fall on one net once the fingers'
straps join them. signoff matched both merged netlists against their
schematics in that run.

The same run at tt and 1.6 V, ripple bench, on each netlist (`signoff sim` at
837aff4 with the flat and with the merged netlists, the other blocks
schematic):

| Figure | Flat extraction | Merged |
|---|---|---|
| ripple_mvpp | 41.180 | 41.183 |
| fsw_mhz | 16.242 | 16.248 |
| switcher_share_pct | 98.469 | 98.470 |
| body_ns | 2.389 | 2.388 |
| CPU time of the run | 285 s | about 168 s |

The comparator's own configuration on the merged netlist (`signoff run
signoff/current_comparator.toml` at 837aff4): delay 3.650 ns at tt (3.661 ns on
the flat extraction), hysteresis half-width 169.14 uA (169.1) and centre
1.97 uA (1.98), SIGNOFF PASS with the planted fault caught. The merged run of
the ripple bench was measured alongside other simulations, so its CPU time is
close but its wall time is not.

## Mismatch

With the fingers merged, the sampler's width and length errors are drawn once
per schematic instance instead of once per finger, so the 30-seed
sampler_ratio_error row at tt reads 3.87 % at -30 mA against 4 % (clean-clone
run of 7d595b8), where the flat extraction read 2.77 % at +30 mA as its worst
in the run of 44097bd. The schematic draws the same way, so the merged netlist
is the one that agrees with it (sampler_mismatch.md).

## Every row

Against the clean-clone run of 44097bd on the flat extraction (README table of
that commit, tt and worst figures), the run of 7d595b8 on the merged netlists
moved every row by less than 1 % of its value except these:

- sampler_ratio_error, above;
- the start-up guards read at 0.5 us, 3 to 44 % (papr_start_error 12.65 to
  7.03 mV, tracking_start_error at worst 10.02 to 9.02 mV, against 50 mV);
- the standby figures that are leakage or tiny currents, 2 to 6 % at tt
  (standby current 0.0115 to 0.0111 uA, shoot-through 0.0032 to 0.0030 mA);
  sleep_undershoot at tt, -5.7 to -3.4 mV, against -300 mV;
- model_agreement at tt, 0.0092 to 0.0093 %.

wake_overshoot went from 158.4 to 158.7 mV at ff_cold with 20 pF alone,
against 160 mV.

## Not done

- Wire resistance is extracted only for the sampler's own row. The merged
  netlists, and so the whole circuit, are capacitance only.
