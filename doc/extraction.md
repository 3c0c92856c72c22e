# The project's own extraction of the drawn cells

Every configuration simulates the drawn sampler and comparator from
`build/merged/CELL.spice`, which `make layout` writes after it draws each
cell, and which the `extracted` key of each `[[cell]]` names. signoff matches
that netlist against the schematic (LVS) and holds it to at least half of the
capacitance of its own flat Magic extraction; the rest of its checks (DRC, LVS
of the GDS) are unchanged.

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
   - transistors with all four terminals on one net (the dummies) are left
     out, as LVS leaves them out;
   - every transistor gets `pre_layout=0`, as in signoff's own extracted
     netlists, so that the kit leaves out the overlap and fringe capacitance
     that the extracted capacitors already hold;
   - every capacitor is kept on the parent's nets, those between the same two
     nets summed, and those with both ends on one net dropped.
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
| current_sampler | 192 | 67 (53 merged transistors, 9 replica fingers, 3 MIM, 2 rppd; 8 dummies out) | 1566.5 / 1548.2 fF |
| current_comparator | 54 | 18 (4 dummies out) | 321.9 / 317.8 fF |

Device counts are those of the netlists that the whole circuit simulates. The
flat capacitances are those of signoff's extraction in the clean-clone CI run
of 44097bd, the merged ones of `build/merged/` at 837aff4. The merged total is
about 1 % lower, where two ends of a capacitor fall on one net once the
fingers' straps join them.

The same run at tt and 1.6 V, ripple bench, on each netlist (single runs on
this machine, extracted sampler and comparator, the other blocks schematic):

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

## Not done

- The flat extraction's figures for every row are in the README's table of the
  run of 44097bd; the run with the merged netlists is the one named in the
  README now. The two were not compared row by row beyond the figures above.
- Wire resistance is still not extracted (parasitics = "c"), as before.
