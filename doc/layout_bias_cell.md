# Layout of the bias cell

The bias cell is drawn by `layout/bias_cell.tcl` in the same way as the comparator: the kit's sg13_hv and rppd generators through `magic::gencell`, one device a tap ring, NMOS devices in a row along the bottom, PMOS devices in a row along the top, and one Metal2 track a net in the channel between them. Each terminal reaches its track through one straight stub, on Metal3 from the NMOS row and on Metal4 from the PMOS row, so that the two rows' stubs can cross. The script stops with an error if a PMOS landing pad comes within spacing of an NMOS stub. The resistor and its dummies stand at the right edge.

![Layout of the bias cell](bias_cell.png)

## Matching as drawn

The NMOS row holds, from left to right, the standby and start-up devices and then the matched group:

| Position | Instance | Fingers | Centre from xmn1 (um) |
|---|---|---|---|
| 1 | dummy_n1 | 1 | -14.0 |
| 2 | xmn2_1 | 2 | -7.0 |
| 3 | xmn1 | 1 | 0 |
| 4 | xmn2_2 | 2 | +7.0 |
| 5 | xoa | 1 | +14.0 |
| 6 | xos | 1 | +19.8 |
| 7 | xoc | 1 | +25.6 |
| 8 | dummy_n2 | 1 | +31.4 |

- Every finger in the group is the same 4 um by 2 um finger, with its drain on the left, so xmn1, the four fingers of xmn2 and the three outputs share orientation.
- xmn2 is drawn as two pieces of two fingers placed symmetrically about xmn1, so the 1:4 pair has a common centroid. The merge joins xmn2_1 and xmn2_2 into one device with ng=4, which keeps one mismatch draw as the schematic has.
- The outputs follow the pair on its right rather than being interleaved with it, so xoc sits about 26 um from xmn1. Over that distance a gradient adds little against the random mismatch of a 4 um by 2 um device (about 2.5 mV of VT sigma).
- The PMOS mirror xmp1 and xmp2 (8 um by 2 um, one finger each) stand side by side, 5.8 um apart between centres, with a dummy of the same size at each end.
- xres (rppd, 1 um by 36.5 um, no bends) stands between dummy_r1 and dummy_r2 of the same size, at a pitch of 3.34 um, each in its own ptap ring. Both ends of each dummy are tied to its ring (vss), and the lower end of xres is tied to its ring as well. EXTBlock is added over each resistor after Magic writes the GDS, because Magic leaves it out.
- Dummies have every terminal on their rail, so LVS and the merge leave them out, the two dummy resistors (all three terminals on vss) as well as the transistors.

## Narrow devices

Devices under 2 um wide have one finger and no room for separate drain and source straps across the diffusion. Each of their two diffusion columns takes its own via stack and stub instead, and the gate is strapped out to the slot beside the ring. On xsp (0.3 um wide) the generator's gate rows cover the columns on Metal2, so that device is generated without gate vias, its columns take bare Via1 cuts on a 0.42 um by 0.22 um Metal1 pad, and its gate is taken down from the middle of the gate row.

## Area and extraction

Figures below are from the clean-clone CI runs of 5d7466a and 8f2a9ef (identical values), on the extracted netlists, unless a line says otherwise.

| Figure | Value | Source |
|---|---|---|
| Cell area | 3643.2 um2 (91.6 um by 39.8 um) | `bias_cell.area_um2` in build/signoff/bias_cell/report.json, clean-clone CI runs of 5d7466a and 8f2a9ef |
| Devices, flat Magic extraction | 30 (23 transistor fingers, 4 transistor dummies, 3 rppd) | X lines of build/signoff/bias_cell/cells/bias_cell/flat.spice |
| Devices, merged netlist | 21 (20 transistors and xres) | header of build/merged/bias_cell.spice |
| Wiring capacitance | 166.2 fF | `bias_cell.wiring_fF`, pex check of the same run |

The rows need about 34 um of height, and the 36.5 um resistor sets the cell's 39.8 um.

## Current in the wires

The cell runs 20 uA in each branch of the beta multiplier and in each of its three outputs (19.9 uA at tt, 15.3 uA at ss_cold and 21.0 uA at ff_cold, `ib_ua` of the startup bench on the extracted netlist). No signal wire carries more than one branch current. The vss track and rail carry the sum of the five branches, at most about 105 uA at ff_cold, on at least 0.4 um of Metal2 or 0.6 um of Metal1, which is more than five times below the process limits of 1 mA/um (Metal1) and 2 mA/um (Metal2 to Metal5). The start-up leg leaks under 100 nA once the cell runs, and the standby buffers carry only their switching current.

Wire resistance is not extracted, so two drops are estimated by hand from the drawn widths and the Metal2 sheet resistance of 0.088 ohm per square (rho of rm2 in the kit's ihp-sg13g2-res.tcl):
- The ns track (47 um of 0.4 um Metal2, about 10 ohm) is in series with xres and adds about 0.1 % to its 9.2 kohm.
- The outputs return their current along the vss track past xmn1's source. Between xmn1 and xoc the track drops about 0.26 mV with 20 uA in each output, which moves xoc's current by roughly 0.3 %, well inside its mismatch.
