# Design failures

Each entry is a failure met while building the design, with its cause and
the fix that went in. Every figure here is from the schematic, at tt unless a
corner is named, except where an entry says that it comes from an extracted
layout. Block figures come from scratch decks of each block that are
not committed. Figures that name a bench come from `signoff sim
signoff/babtrack.toml BENCH` runs of that bench.

## Linear amplifier

- **Starved floating current source.** The first floating source was biased
  from the class-AB gates, whose voltages did not match its branch. It carried
  2 uA, and the output pair idled at 15.8 mA. We replaced it with fixed PMOS
  sources at the top of the folded stage and a cascoded NMOS mirror below.
- **Cascodes out of saturation.** The cascode bias diodes were too narrow. They
  were resized, so the fold nodes sit near 0.35 V and avdd - 0.4 V.
- **3 dB dip at 100 kHz in the .ac bench.** The 2.2 uH inductor and the 1 uF
  capacitor on sw resonate there through 0.2 ohm, and the low-frequency loop
  gain was too small to hide it at 0.8 V. Wider fold mirrors and cascodes
  raised the gain.
- **Output idle current of 0.5 mA at 0.8 V on ss_cold.** The NMOS input tail
  leaves saturation, and the class-AB branch current doubled. Small copies of
  the NMOS pair on its tail now return its real current to the top sources, and
  the class-AB devices run near weak inversion.
- **Phase margin lost between the two output gates.** The NMOS side has twice
  the gm of the PMOS side. Most of the Miller capacitance (3.8 of 4.4 pF) now
  goes to ngate, which gave back about 3 degrees at ff_cold.

- **Unstable with 20 pF and no resistive load.** With the PA load removed the
  loop had 3 to 10 degrees of phase margin at ff_cold, and -15.6 degrees while
  sourcing 30 mA. Without the 25 ohm the output stage keeps a high gain near
  its 250 MHz unity-gain frequency, and more Miller capacitance pushed
  abs(Zout) at 10 MHz past its 1.4 ohm row (1.46 ohm at ss_hot). A series
  snubber of 20 ohm (rppd) and 205 pF (cap_cmim) from out to gnd now loads the
  output from about 50 MHz up and carries no DC. The worst margin with 20 pF
  alone is 48.5 degrees (ff_cold, 2.4 V), and 60.6 degrees with the PA load.
  The attempts, at ff_cold with 20 pF alone, from scratch .ac decks of the
  stability bench:

  | Snubber | Other change | Phase margin |
  |---|---|---|
  | 29 ohm, 38 pF | | 26.5 deg |
  | 60 ohm, 38 pF | | 24.6 deg |
  | 29 ohm, 100 pF | | 38.7 deg |
  | 29 ohm, 163 pF | | 42.0 deg |
  | 20 ohm, 163 pF | | 45.9 deg |
  | 29 ohm, 163 pF | ngate Miller capacitor 25% larger | 48.2 deg, but Zout 1.46 ohm at ss_hot |
  | 20 ohm, 163 pF | nulling resistor halved | 43.1 deg |
  | 29 ohm, 200 pF | nulling resistor doubled | 18.2 deg |
  | 20 ohm, 205 pF | | 48.3 deg (kept) |

  While sourcing or sinking 30 mA into 20 pF alone the margin is still
  28.5 degrees (ff_cold, 0.8 V, +30 mA). That case is held by a stretch row.
- **MIM capacitors larger than the kit allows.** The kit's cap_cmim is at most
  30 um a side, and the 50 um ngate Miller capacitor and the 60 um Miller
  capacitor of the switching stage were larger. Both are now split with m at
  the same value.

### Drawing the amplifier

- **wake_overshoot missed on the drawn amplifier.** With its own extraction the
  output gates carry about 0.4 pF of wiring each (0.05 pF was estimated) and
  the fold nodes about 0.25 pF (0.02 pF), so the amplifier's large-signal
  settling overshoots more. Waking from standby at ff_cold with 20 pF alone,
  out rose to 177 mV above the 2.4 V envelope against 160 mV (158.7 mV on the
  schematic amplifier); the light-load phase margin fell from 47.8 to 45.2 deg.
  Figures from `signoff sim signoff/babtrack.toml standby --corner ff_cold
  --at rload=1e9`, linear_ac at ss_hot and stability at ff_cold, with the
  other blocks drawn:
  - first attempt, ngate's Miller capacitance from 3.8 to 5.1 pF: 131 mV and
    50.6 deg, but the output impedance at 10 MHz rose to 1.47 ohm on ss_hot
    against 1.4;
  - second, the snubber's resistor back to 20 ohm: 163 mV, and the light-load
    margin fell to 44.1 deg;
  - third, 4.4 pF (four 27 um capacitors): 153 mV and 1.38 ohm. This is what
    is drawn. Both rows are met with little margin, and the output impedance
    bounds the capacitance from above (4.56 pF gave 1.40 ohm).

- **Miller nets shorted to the output gates.** The resistor routine taken from
  the sampler brought the lower end of an rppd back through its own Metal2
  contact bar whenever the resistor was wider than 1 um, which shorted cp1 to
  pgate and cn1 to ngate (LVS). The return path now clears the bar by 0.3 um.
- **Metal2 spacing on the 0.4 um switches (M2.b, 14 errors).** The gate strap
  came 0.19 um from the drain and source straps. Those single-finger devices
  now bring drain and source out of the ring on Metal2 before turning to the
  channel.
- **Via1 end enclosure in the output rows (M2.c1, 320 errors).** The gate and
  ring straps ended flush with their vias. They now start 0.15 um past them.

## Current sampler and comparator

- **No operating point for the sampler bench.** The comparator latch and the
  equaliser loops found wrong states in op. The bench now ramps supply, bias
  and load from zero and averages over the end of a transient.
- **Equaliser loops ringing at 60 MHz near zero current.** The second pole of
  each drain-hold loop falls with the replica current, and the Miller zero
  added lag. A 40 uA floor current in both halves (it cancels at isense), a
  3 kohm nulling resistor and a larger compensation capacitor fixed it.
- **No single input pair covers 0.8 to 2.4 V.** Each equaliser has an NMOS and
  a PMOS pair, and the NMOS pair's currents return through PMOS mirrors so its
  drains stay clear of the low fold-mirror gate.
- **Hysteresis 10% high.** Channel-length modulation in the hysteresis mirrors
  ran them high. The mirror ratio went from 9 to 8.
- **Sampler ratio 3 sigma of 5.1% at -30 mA.** The output pair was one
  instance, so the kit drew its 3 nm length error once for all 1500 um, which
  the replica cannot follow (0.6 to 0.8% sigma alone, from the sampler bench
  with mismatch turned on one group at a time). The output pair is now ten
  instances of 150 um, which gave -3.96% at -30 mA over 30 seeds
  (`signoff sim ... sampler --corner tt --samples 30`).
- **A 7% systematic ratio error after a finer replica split.** Splitting each
  replica into six instances of 5 um put narrower fingers on the replica than
  on the output pair (10 um), and the narrow-width shift of the threshold
  moved the ratio. The replicas went back to three instances of the output
  pair's 10 um finger.

- **Drain-hold loops ringing at about 125 MHz on a load step.** The step bench
  (`sampler_step`) showed 60 to 68% overshoot of isense beyond the
  amplifier's own current at 0 mA and ringing for two cycles. In AC, each half
  peaked by 6 to 7 dB near 150 MHz. A larger nulling resistor made it worse,
  because it lowers the Miller feed-forward zero gm/(Cc (1 + gm Rz)), and a
  larger floor current did not help. We raised the compensation capacitors to
  1.2 pF (NMOS fold) and 2.2 pF (PMOS fold) with 0.33 kohm nulling resistors.
  The ringing is gone, but up to 43% overshoot remains at 0 mA. The attempts on
  the 25% row so far:

  | Attempt | Compensation (NMOS fold / PMOS fold) | Worst overshoot | Worst settling |
  |---|---|---|---|
  | 1 | 0.38 pF, 3 kohm / 0.73 pF, 3 kohm | 68% (tt, 1.6 V, 0 mA) | 12.3 ns, ringing |
  | 2 | 1.2 pF, 0.33 kohm / 2.2 pF, 0.33 kohm | 43% (ss_cold, 1.6 V, 0 mA) | 16.8 ns |
  | 3 | 34 by 34 um and 40 by 40 um / 46 by 46 um and 54 by 54 um | 38 to 39% | 17 to 23 ns |

  Attempts 1 and 3 are hand runs of the sampler_step deck, attempt 1 at tt
  and attempt 3 at the corners named. Attempt 2 is the sampler_step bench
  through signoff at tt, ss_cold and ff_cold, with the load of the time (25 ohm
  returned to the envelope voltage). With the PA load of the sampler fixture
  that replaced it, the same run gives 40.3% at ss_cold. Attempt 3 settled
  slower for little gain, so attempt 2 is in the circuit. The
  next step is a change of topology (compensation node, or a cascode in the
  error amplifier), and the row stays listed until then.
- **Step reference without the snubber's current.** After the amplifier got
  its output snubber (205 pF through 20 ohm), the step bench read up to 45.4%
  (ff_cold, 1.6 V, 0 mA, clean-clone CI run of commit 49aa5c5). The replicas
  copy the drain current of the output pair, but the bench compared isense
  with the current at the amplifier's pin, from which the snubber and the
  Miller capacitors take part of a fast step: at tt, 1.6 V and 0 mA the pair
  overshoots by 10.6% while the pin current overshoots by 1.5% (a hand run of
  the sampler_step deck with the pair's devices saved). The bench now takes
  the pair's current, the sum of the twenty output devices' drain currents,
  as its reference, and a test case in which pin and pair differ holds the
  measure to it. At tt the worst figure went from 41.2% to 32.1%
  (`signoff sim signoff/babtrack.toml sampler_step --corner tt`, extracted
  sampler). This corrects the measure and is not a fourth attempt on the
  circuit: the row is still missed, and the change of topology above is still
  the next step.
- **Fourth attempt on the step overshoot: no hold without a loop fits.** The
  common-gate forms that would carry the replica's current to isense through
  no loop each work over part of the range, and the complementary pair that
  covers 0.8 to 2.4 V needs about 3.8 mA of fold bias, which takes the
  quiescent current to about 10.4 mA against 8 mA (headroom table in
  current_sampler.md). The hold stays a loop. Small-signal current injected
  at dp and dn showed the closed loop peaking by 2 to 3 dB near 70 MHz at
  zero current, and adding capacitance on dp made it worse, so the fault is
  the loop's damping and not a parasitic pole. The copy devices now take
  their gates through rppd from the loop's gate node, so isense follows the
  filter's pole, and the equaliser tails went from 20 to 60 uA to keep the
  settling. The worst overshoot went from 34.9 % (ff_cold) to 10.2 % (ss_hot,
  0.8 V, 0 mA) and the worst settling from 19.4 to 22.4 ns, on the drawn
  sampler. Raising the floor currents three or four times also damped the
  loop (29.8 % to 17.8 % on the schematic) but shifted the floors' balance at
  isense and moved the +30 mA ratio by 0.5 %, so it was not kept.
- **Lower switching frequency behind the copy filter.** The filter adds about
  2 ns to the switching loop's delay. At ss_hot, 2.4 V and 3.0 V the
  switching frequency fell from 6.39 to 5.84 MHz with a 5 kohm filter on both
  copies, and to 5.65 MHz once the NMOS fold mirror's larger copy gates came
  in. The NMOS copy's filter went to 2.5 kohm to keep its pole where it was.
- **Replica growth bounded by the output impedance.** Twelve NMOS replica
  fingers took the amplifier's output impedance at 10 MHz from 1.383 to
  1.394 ohm at ss_hot. A PMOS replica at 1:25 read 1.402 ohm and an NMOS half
  at 1:8.3 read 1.405 ohm, both past the 1.4 ohm row (schematic sampler), so
  the PMOS half stays at 1:50.
- **Replica length error underestimated.** The 3 nm length term was taken as
  0.6 % of current for a 0.5 um instance (1/L). With the threshold's roll-off
  it is 1.1 % at tt and 1.4 % at ff_cold, so six NMOS replicas gave 0.58 %
  of ratio sigma, not 0.25 %. The split by source in sampler_mismatch.md
  uses the measured figure.
- **Negative overshoot refused by the sign-off.** With the copy filter isense
  peaks below the output pair's own 30 to 37 % overshoot at +30 mA, so the
  step figure is negative there, and signoff takes a lone maximum met only by
  a negative value as a sign error. The bench lists the figure in as_printed;
  sampler_step_settle holds the sampler to the pair's speed.
- **Sampler bench loaded by 20 pF alone.** With no resistive load the amplifier
  rings near 250 MHz and oscillates at +30 mA, so the ratio bench could average
  over an oscillation. The sampler benches now carry the PA load (25 ohm and
  20 pF), with the inductor's share of the load current fed in as DC. The
  unloaded case was later answered by the output snubber (linear amplifier,
  above).
- **Sampler ratio error past its limit on the extracted sampler.** The first
  drawn sampler gave +4.81 % at -30 mA (upper 3 sigma bound of 30 seeds, tt,
  sigma 1.47 %) and 5.67 % at ff_cold, where the schematic had given 3.63 %.
  The extracted netlist has the same nominal error (+0.12 %) and the same
  mismatch per device, and 90 seeds of it give about 4.2 %, so the row is
  marginal by design and a 30-seed draw passes or fails it largely by chance.
  Mismatch was turned on one group at a time in scratch copies of the sampler
  bench (schematic, tt, 30 seeds, mm_ok = 0 on every other device):

  | Group | sigma at +30 mA | sigma at -30 mA |
  |---|---|---|
  | replicas | 0.50 % | 1.08 % |
  | fold mirrors | 0.52 % | 0.43 % |
  | amplifier output pair | 0.31 % | 0.35 % |
  | drain-hold pairs, their loads and tails | 0.03 % | 0.09 % |
  | cascodes | 0.07 % | 0.03 % |
  | floor sources | 0.05 % | 0.05 % |
  | bias | 0.07 % | 0.08 % |
  | every device | 0.71 % | 1.26 % |

  The NMOS replica (three of the output NMOS's 10 um by 0.5 um fingers,
  15 um2) sets the -30 mA side, and its area is tied to the output pair at
  N = 50. With replicas and output pair alone the -30 mA bound is already
  3.23 %, so no sizing of the sampler's other devices reaches the +-3 % aim.
  The NMOS half now samples at 1:25 (six fingers) and folds through a 2:1
  PMOS mirror, so isense still carries 1:50 and the comparator, the ratio
  measure and the PMOS half are unchanged. The NMOS floor went to 80 uA, which
  folds to the PMOS half's 40 uA and cancels at isense. The extracted sigma at
  -30 mA fell from 1.47 % to 1.05 % at tt, and the 3 sigma bounds are now
  -3.02 / +3.26 % at tt and -3.60 / +3.91 % at ff_cold (`signoff run
  signoff/current_sampler.toml`, and `signoff sim` of the same bench at the
  other corners). The +-3 % aim is still missed at -30 mA.
- **Input side of the 2:1 fold in triode at 2.4 V.** The first 2:1 fold put
  four mirror devices on the input and two on the output, with the output
  cascode halved, so the input ran at twice the old current density.
  sampler_range then read +13.7 % at ss_hot, -30 mA and 2.4 V (limit 10 %,
  +2.9 % before). With out at 2.4 V on a 3.0 V supply only 0.6 V is left for
  the mirror and its cascode, and the input mirror fell into triode (0.26 V
  across it). The fold is now eight devices on the input and four on the
  output, all of the old unit, with the input cascode doubled, so each side
  keeps the old density and the point reads +2.93 % again. Widening only the
  cascodes gave +7.5 %, still with the mirror in triode.
- **Extracted sampler wiring larger than estimated.** The removed wire loads
  were 10 fF on dp and dn, 40 fF on isense and 30 fF on out. The drawn cell
  has 73 fF on dp, 99 fF on dn, 59 fF on isense, 62 fF on out and 163 fF on
  each fold-mirror gate.
- **No rppd in the drawn sampler's LVS.** Magic writes rppd without the
  EXTBlock layer, so the kit's LVS sees plain poly. The layout script adds
  EXTBlock over each resistor's poly after writing the GDS.
- **Nulling nets joined in LVS.** The three MIM capacitors were placed edge to
  edge and their Metal5 bottom plates merged. They are now 2 um apart.
- **Metal2 area errors in the sampler (29 of M2.d).** The short Metal2 piece
  from each NMOS tap ring up to Metal3 and Metal4 was 0.12 um2. Those pads are
  now 0.74 to 0.82 um long.
- **PMOS fold mirror with no common-centroid order in one row.** Three devices
  a side cannot be placed symmetrically in one row, so the mirror became four
  devices a side of 40 um at 0.8 um (1a 2a 2b 1b 2c 1c 1d 2d), and the
  2.2 pF capacitor, over the kit's 30 um limit, became two of 27 um.

- **Comparator delay over its budget without the wire loads.** Once its
  estimated wire loads were removed for the layout, the schematic gave 4.38 ns
  at tt against the 4 ns budget. The small input inverter slews vx slowly
  across the gap between the two followers. Scratch decks at tt gave 3.80 ns
  with the inverter twice as wide, 3.62 ns at three times and 3.53 ns at four
  times. The inverter is now three times as wide, which raises its current at
  the trip point from 0.27 to 0.41 mA and the quiescent current from 6.37 to
  6.50 mA.
- **First drawn comparator at 3.99 ns (extracted, tt; 4.47 ns at ss_hot).**
  The routing channel's tracks ran the whole width of the cell, with isense
  beside vx (19 fF) and vx beside vy (10 fF). The tracks now end at their last
  stub, isense runs between the supply tracks, and a supply stub separates the
  signal stubs, which gave 3.63 ns.
- **First DRC runs of the comparator.** Four rules failed, each mended in the
  script:

  | Rule | Cause | Fix |
  |---|---|---|
  | NW.b | PMOS n-wells 0.06 um apart | device gaps of 2.4 um, and 3.6 um beside the two PMOS whose bulk is not avdd |
  | M1.e | wide rails alongside the generator's gate contact bars | rails 0.42 um away, with short links |
  | M2.b | 0.02 um notches where via pads sat on narrower straps | straps widened to 0.4 um |
  | V2.b | two stubs of one net landing 0.1 um apart | one shared via |

- **A layout fault that nothing caught.** Placing vx beside isense in the
  channel moved the extracted delay only from 3.63 to 3.68 ns. The delay
  responds weakly to node capacitance (100 fF adds 0.18 ns on isense and about
  0.35 ns on vx or vy), so the planted layout fault loads vy with about 200 fF.

### Drawing the sampler's replica leads

- **Port labels over via arrays written with no pin.** A label placed as a
  point over a via array came out of the GDS with no pin shape, so the cell
  read back with no ports. Each label now sits on a 0.3 um square of its own
  metal in a gap clear of vias.
- **V1.c1 on the 1 um finger of xbn2.** The generator's Metal1 strip there is
  0.26 um wide. Every single Via1 column now has 0.3 um of Metal1 under it.
- **M2.a between the resistors' cut-outs.** A 0.1 um Metal2 sliver was left
  between two cut-outs in the supply band. The cut-outs now overlap across
  the gap.
- **Fold cascode moved under the replica.** Placing xcn1 under the PMOS
  replica put 130 um of an1 track between the NMOS mirror and its cascode,
  and the an1 and an2 resistances moved the ratio by +0.46 and -0.34 % on
  the extraction with resistance. Each fold's input cascode is now split in
  two halves at the ends of its mirror with the output cascode in the
  middle, and the signal tracks run at the channel's edges, so the two
  sides see the same track and their shifts cancel within 0.007 %.
- **Replica drain 9.5 mV below its sense point.** Single-cut drain exits and
  Metal4 risers to a track in the middle of the channel dropped the NMOS
  replica's current across the drain lead (about -0.09 %). Edge tracks
  reached on Metal2 alone and three-cut Via1 columns bring it to 3.1 mV.

## Switching stage

- **0.1 ns sw edges and a 60 mA spike in the NMOS switch.** Nothing set the edge
  rate. A 5.4 pF MIM capacitor from sw to the PMOS gate and a 1/16 replica
  pull-up on that gate now set edges of 1 to 2 ns.
- **Negative dead time.** The sense inverter on the PMOS gate tripped about
  1 V below pvdd, so the NMOS switch turned on while the PMOS still conducted.
  A weak 0.6/2 um NMOS in that inverter and a slow NMOS-gate turn-on fixed it.
- **Overshoot of the PMOS gate.** A fast pull-down, meant to be stopped by the
  sense inverter, overshot the plateau by 1 V. It was removed.
- **Pull-up stalling 1.6 V below pvdd.** The NMOS pass device of the fast
  pull-up loses its drive to body effect. It only pre-charges the gate now,
  and the replica pull-up takes it to the plateau.

- **Body diode on for 5 ns at each falling sw edge (ss_hot).** The NMOS switch
  waited for the sense inverter on the PMOS gate to trip near pvdd - abs(Vtp),
  and a 6 um pull-up then took about 5 ns to raise its gate. An sw sense (a
  ratioed gate on pwm and sw) now turns the NMOS on at once when pwm is low
  and sw has fallen below about 0.6 V, and clamps the PMOS gate to pvdd
  against the kick of the Miller capacitor. The time with sw below -0.4 V
  while pwm is low went from 4.82 to 0.67 ns at ss_hot and 1.6 V (ripple
  bench), and in a block deck with 100 mA from 5.2 to 1.0 ns.
- **Shoot-through from a fast NMOS turn-on at light coil current.** In block
  decks only: with the NMOS gate pull-up widened to 40 um, the PMOS gate sense
  tripped at ff_cold while the PMOS still carried 15 mA, the NMOS pulled sw
  down and the Miller capacitor pulled the PMOS gate 0.4 V lower, so 42 mA ran
  through both switches at 30 mA of coil current. The fast path now comes only
  from the sw sense, together with the gate clamp, which leaves 0.8 mA at
  30 mA and 3.2 mA at 10 mA of coil current (7.8 mA in the first cut).

- **Shoot-through in standby and at light load.** With 20 pF alone, the
  standby bench's wake-up runs showed 3.4 mA (ff_cold) to 12.5 mA (ss_hot)
  through both switches (schematic comparator), and 21 mA at ff_cold on the
  extracted comparator. When en falls while the PMOS is on with little or no
  coil current, or at a light load's falling edge, sw stays high after the
  PMOS turns off, so the NMOS is turned on by the slow path from the gate
  sense. sw then falls through the Miller capacitor and kicks the PMOS gate
  0.4 V low, while the clamp xpcl waited for the sw sense. A second clamp of
  the same size (xpcl2) now holds pgate at pvdd whenever n_buf turns the NMOS
  on, by either path. The standby bench's worst then fell to 0.0017 mA at
  ff_cold and 0.0006 mA at ss_hot (first attempt, extracted sampler and
  comparator). It costs 3 mV of ripple at ss_hot and 2.4 V (49.2 against
  46.4 mV) and 0.09 ns of body-diode time there (4.43 ns against 4.34 ns).
  A wider turn-off hold (xpd2p at 160 um) with the clamp gave the same
  shoot-through and was not kept.

### Drawing the switching stage

- **A 243 MB GDS.** The via-stack procedure took its corners in the wrong
  order and painted stacks over the whole cell. The arguments are in order now.
- **xnd1n and xnd1s open.** Their 25/3 um finger snapped on the grid, so the
  kit's finger metal ended 5 nm short of the straps, and the merge stopped
  with "fingers not in parallel". The straps now start 0.1 um inside the
  finger.
- **PMOS gate strap too close (M2.b).** At the 0.78 um pitch of a 0.4 um
  PMOS, a gate strap between two finger straps leaves 0.19 um against 0.21 um.
  The two flanking finger straps now stand 30 nm aside, and overlap the kit's
  finger metal by 0.4 um, after a first shift left 136 Metal2 width errors.
- **TopMetal2 slit rule.** Plates wider than 30 um need slits, so the plates
  are strips of at most 28 um, joined through the TopMetal1 stripes, and
  TopVia2 is placed only inside a strip of its own plate (it had left thin
  TopMetal2 slivers).
- **TopMetal2 lines too close (TM2.bR).** The kit's rule wants 5 um beside a
  TopMetal2 line wider than 5 um over a run of more than 50 um. The plate
  strips stood 2.5 um apart and the sw band 2 um from both plates: 11 places.
  signoff's DRC does not report this rule, and the kit's KLayout deck (its
  run_drc.py with the recommended rules, KLayout 0.30.8), run here on the
  layout of dccd58c, reported none of them; a KLayout separation check without
  shielding finds all 11. The strips of a plate now
  stand 5 um apart, the band and the pvss strip beside it 5 um from both
  plates, and that check finds none.

## Bias cell

- **Start-up leg drawing 1 to 2.3 uA once running.** The first pull-up ran
  from avdd with its gate on gnd, and a wiring slip left it off while the
  operating point still came out running. The pull-up now runs from vbp to
  the start-up node with its gate on vbn, and draws under 100 nA.

### Drawing the bias cell

- **Stubs of the two rows crossed.** Both device rows first reached the
  channel on Metal3, so NMOS stubs going up met PMOS stubs coming down, which
  shorted ib_amp, ib_smp and vss and failed M3.b. The PMOS stubs now run on
  Metal4, the tracks were reordered, and the script stops if a PMOS landing pad
  comes within spacing of an NMOS stub.
- **Gate contacts on one side only broke DRC.** The generator then failed the
  pSD enclosure and spacing rules on the narrow devices. They have gate
  contacts on both sides again, with one via stack and stub a diffusion column.
- **No room for column vias on xsp (0.3 um wide).** The generator's gate rows
  covered its diffusion columns on Metal1 and Metal2 (M1.d, V1.c1, M2.b). xsp is
  generated without gate vias, each column takes a bare Via1 on a small Metal1
  pad, and the gate is taken from the middle of its row.
- **Floating PMOS dummies.** Their stub had a Via3 at one end only, so gate and
  drain were open and the merge kept them as devices. Every strap now has its
  Via3.

## Standby

Figures in this section come from `signoff sim signoff/babtrack.toml standby`
runs, on the schematic comparator unless an entry says otherwise.

- **Standby current drifting as 1/t after power-up** (14.6 nA at tt at 10 us,
  6.9 % per us). The NMOS pair's tail and drains and the nrep mirror charged
  from avdd through the pair, whose gates sit at the envelope. They are held
  at avdd in standby now. The sampler's equaliser tail still drains on
  sub-threshold current, so the current is read at 29 and 30 us, where it
  moves less than 5 % a microsecond at ss_cold.
- **wake_time missed at ss_cold and ss_hot (2.02 to 2.07 us), first attempt.**
  On a 3.0 V supply the PMOS input pair loses headroom at 2.4 V, the output
  impedance rises to 1.86 ohm at ss_hot (1.36 ohm at 1.6 V), and the ripple's
  troughs reach 34.3 mV below the envelope, outside the 32 mV band that the
  row reads on the instantaneous output. A larger NMOS tail (0.9 to 1.2 mA)
  gave 1.52 ohm but cost the light-load phase margin at ff_cold (43.6 deg), so
  it was reverted.
- **Second attempt.** A PMOS tail switch (xgs) hands the PMOS pair's tail
  current to the NMOS tail near the top of the range on a low supply. The
  output impedance at 2.4 V on ss_hot fell to 1.58 ohm with 47.6 deg of
  light-load margin at ff_cold. The trough at ss_hot with 25 ohm was still
  32.4 mV, set mostly by the step of the coil's parallel-resistance current
  at the falling sw edge.
- **Third attempt.** The snubber's resistor went from 20 to 15 ohm. The trough
  fell to 31.3 mV and the wake time to 0.12 us on the schematic, with a worst
  phase margin of 57.8 deg and 47.75 deg with 20 pF alone. On the extracted
  sampler and comparator, with the pgate clamp of the switching stage, the
  trough at ss_hot, 2.4 V and 25 ohm still leaves the band now and then. With
  en high for 2.1 us the run printed no wake time (the band was left at the
  end), and with en high for 1 us it gave 0.94 us, which is the last such
  excursion, not the wake-up. The output reaches the envelope about 0.12 us
  after en rises. The row is met there with little margin, because it reads
  the steady ripple, which the ripple rows judge, as well as the wake-up.

## Benches and measurements

- **No tracking figure in the first bench runs.** The shared tracking post
  script needs its window (`-from`, `-to`), and the bench entries gave none,
  so it stopped with an error. Each bench entry now passes its own window.
- **Guard figures refused as a wrong unit.** A settled start-up error of
  0.07 mV, and a DC amplifier current of a few uA, sit so far under their bars
  that signoff took them for figures printed without their prefix. They are
  in mV and mA as printed, and the bench entries say so with as_printed.

- **Ramp averages off by 0.6% in a known-answer test.** An ngspice PULSE with
  zero width does not make a triangle. The test now uses a repeating PWL.
- **The bias current read at the end time failed on the 1 us ramp.** A measure
  exactly at the last time point is out of interval. It now averages over the
  last 2 us.

## Extraction

- **The model's loop-delay run stopped at ff_cold on the first merged
  netlist.** The project's own extraction of the sampler (extraction.md) kept
  two nets that only capacitors reach, the bodies under the blocking layer of
  the two rppd nulling resistors. With no DC path they left the matrix
  singular; the flat extraction carried the same nets, but its operating point
  still converged. With the fingers merged, gmin and source stepping failed at
  ff_cold and the transient stopped at its first point ("timestep too small",
  clean-clone CI run of 837aff4, model bench). The merge now folds each such
  net into its neighbours by the star-mesh transform, which is exact for
  capacitors, and the same deck ran at ff_cold on the new netlist (hand run of
  the CI folder's deck). Cause: a floating node in a netlist that signoff
  accepts, found only at one corner.

## Model

Figures in this section come from `signoff sim signoff/babtrack.toml model
--corner CORNER` runs on the tree of commit b273f0c and its working copy
before it, with the drawn sampler and comparator extracted.

- **Ripple estimate 40 % high.** L_eq was first read from Im(Zout) at 10 MHz
  with the amplifier at zero current (15.3 nH at tt), and the square part
  alone came to 11.5 mV rms against the transistors' 8.7 mV of ripple on the
  sine (ripple_rms_ratio 1.40 at tt, 0.68 at ss_cold). The output pair's gm
  rises with its current, so L_eq falls to 7 nH at +-12 mA, where the coil's
  triangle turns, and it rises near either rail (20.5 nH at 0.8 V). The model
  now takes the rms of L_eq over the triangle's currents, and L_eq at its
  ends for the spike, at 0.8, 1.6 and 2.4 V. The ratio is 0.88 to 1.04 at
  the four corners.
- **Switching frequency 10 % low at 1.6 V and high at 2.4 V.** The first
  model used dI = 2 I_H + t_d VDD/L with one delay. At each sw edge the
  current in the coil's parallel resistance steps by VDD/Rp (about 3 mA),
  which shortens the amplifier current's travel, and the delay to a rising
  sw edge grows by a nanosecond at 2.4 V on ss_hot. The model now steps the
  travel by VDD/Rp, applies the rising and falling delays each to its own
  slope, and takes them at three levels. At 1.6 V the model's peak is within
  3 % of the ripple bench at every corner, and at 2.4 V on ss_hot it stays
  11 % high (7.09 against 6.36 MHz).
- **Closed-loop poles complex.** A fit of two real poles does not exist,
  because the amplifier's closed loop has a pair of Q 0.71 at tt and peaks by
  0.56 dB near 42 MHz. The model takes the pair (f0, q).
- **Operating point with NaN.** The model divided by VDD, which Newton's
  first iteration leaves at zero, and a DC sweep of the model failed. The
  divisors are now held at 0.1 V or more.
- **Loop-delay run stopped under the planted fault.** In the clean-clone CI
  run of 0d8ba97 the model fault's run at ff_cold stopped with 'timestep too
  small' at 251 ns of the 2.4 V loop-delay run, so the fault was not caught
  (a crash is no catch). The deck let the step grow to 10 ns between the
  ramps. With the 0.5 ns limit of the whole-circuit benches the same faulted
  deck ran at every level (hand run of its run folder's deck), and the CI runs
  of 8d1a5d8 and c26a887 caught the fault at ss_hot.
- **A figure split by a simulator note.** ngspice buffers its standard output
  and not its standard error, so a gmin-stepping note landed inside a printed
  figure of the amplifier's .ac deck and the parameter extraction stopped. The
  runner now reads the two streams apart.
