# Design failures

Each entry is a failure met while building the first cut, with its cause and
the fix that went in. Every figure here is from the schematic, at tt unless a
corner is named. Block figures come from scratch decks of each block that are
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
- **Sampler bench loaded by 20 pF alone.** With no resistive load the amplifier
  rings near 250 MHz and oscillates at +30 mA, so the ratio bench could average
  over an oscillation. The sampler benches now carry the PA load (25 ohm and
  20 pF), with the inductor's share of the load current fed in as DC. The
  unloaded case itself stays listed as open.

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

## Bias cell

- **Start-up leg drawing 1 to 2.3 uA once running.** The first pull-up ran
  from avdd with its gate on gnd, and a wiring slip left it off while the
  operating point still came out running. The pull-up now runs from vbp to
  the start-up node with its gate on vbn, and draws under 100 nA.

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
