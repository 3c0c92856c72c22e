# Bench start near the operating point

The hybrid loop has no DC operating point, so every whole-circuit transient
starts with uic. The benches used to ramp the supplies from zero over 1 us and
read their figures from 1.5 us, so most of a run's simulated time went into
that rise.
They now start close to the state that the loop keeps:

- avdd, pvdd and en rise in 20 ns (benches/whole_circuit.inc).
- out and the load node start at the deck's start level vstart by .ic. This is
  the steady envelope in the ripple bench, 1.6 V in the tracking bench and the
  model's transistor sine, and the envelope's first value (0.9417 V) in the
  high-PAPR bench.
- The coil starts at the load's current, vstart / 25 ohm, through the new
  current parameter of board_inductor in benches/board.sp.
- The guards read the bias current and abs(out - env) at 0.5 us, and every
  window starts there or later.

uic takes .ic only where a plain capacitor or inductor holds the node. A value
on env or on the snubber's node (xamp.zn) changed nothing, not even the
iteration count, because the input gates are OSDI devices and the MIM
capacitor sits behind a series resistor inside the kit's cap_cmim. These
nodes are left to the loop.

The quiescent bench has no coil, so out rises from zero there, and the
amplifier brings it to the envelope in about 0.2 us. The sampler fixture feeds
the coil's share of the load as a DC source from t = 0 and lets out rise from
zero as well. Setting out to the envelope by .ic in the fixture cost about a
quarter more iterations (2956 against 2345 at tt, 2.4 V, -30 mA), so it was
dropped.

## Start-up

In the first 100 to 150 ns the bias cell starts from zero, and the comparator
holds pwm high until its bias and the amplifier's arrive. The high-side switch
is on meanwhile, so the coil current climbs up to 100 mA above the load's, and
out rises up to 1 V above a 0.8 V envelope (0.34 V above 1.6 V at tt) before
the loop takes it back. After that the loop repeats itself within a few
switching periods. We read the start of the first period from which the
switching frequency, the mean coil current and the ripple stay on their final
values (within 0.1 % and 0.5 %) in runs of the ripple deck on the schematic.

| Corner and level | Loop repeats itself from |
|---|---|
| tt, 1.6 V | 0.28 us |
| ss_cold, 2.4 V | 0.33 us |
| ff_cold, 0.8 V | 0.34 us |
| ss_hot, 2.4 V (50 ns ramp) | 0.36 us |
| ss_hot, 0.8 V | 0.45 us |
| ss_cold, 0.8 V, 3.6 V supply | 0.47 us |
| ss_cold, 0.8 V | 0.49 us |

The slowest case is a low envelope at ss_cold, where the coil's excess
decays at only 0.8 V / 2.2 uH. The loop repeats itself at the guard time of
0.5 us in every case, and the ripple window, which starts at the first rising
edge after it, has one more switching period of margin at ss_cold, 0.8 V.

The sampler fixture's currents are still to seven digits from 0.3 us
(ss_cold, +-30 mA, 1.6 V), so its ratio window starts at 0.4 us and the step
bench steps the load at 0.4 us.

## Windows

Each window keeps its length and its place relative to the stimulus. The
tracking bench still discards the first envelope period after the sine
starts, and the high-PAPR window still starts 50 ns after the envelope.

| Bench | Run, old | Run, new | Window, old | Window, new |
|---|---|---|---|---|
| ripple | 2.35 us | 1.35 us | 3 periods from the first rising edge after 1.5 us | the same after 0.5 us |
| tracking | 3.1 us | 2.1 us | sine from 1.5 us, error and efficiency 2 to 3 us | sine from 0.5 us, 1 to 2 us |
| papr | 4.85 us | 3.85 us | envelope from 1.5 us, error 1.55 to 4.75 us | envelope from 0.5 us, 0.55 to 3.75 us |
| quiescent | 4 us | 1.5 us | 3 to 4 us, pwm at 4 us | 0.5 to 1.5 us, pwm at 1.5 us |
| sampler | 2 us | 0.9 us | 1.5 to 2 us | 0.4 to 0.9 us |
| sampler_step | 1.7 us | 0.6 us | step at 1.5 us | step at 0.4 us |
| model, transistor and model sine | 2.6 us | 1.6 us | sine from 1.5 us, record 2 to 2.5 us | sine from 0.5 us, 1 to 1.5 us |
| start-up guards | | | 1.5 us | 0.5 us |

The two-tone bench (make two-tone) takes the new start and guard time but
keeps its own times, because its record from 2.5 us is set in the Makefile.

## Figures against the old decks

We ran the decks of c6fa30a and the new decks on the same netlists, with
every block on its schematic (`--schematic`), because the comparator's layout
does not yet have the standby devices of its schematic. The README figures
(18e4e48) came from the extracted sampler and comparator, so they are given
for reference only. The table gives the worst case of each row at each
corner, in the row's unit, and the largest difference between old and new
over all of the row's cases at the three corners.

| Row | tt, old | tt, new | ss_hot, old | ss_hot, new | ff_cold, old | ff_cold, new | Largest difference (%) | README, tt | README, worst |
|---|---|---|---|---|---|---|---|---|---|
| tracking_error | 0.5449 | 0.544 | 0.6451 | 0.647 | 0.4529 | 0.4536 | 0.29 | 0.5441 | 0.6442 (ss_hot) |
| efficiency | 71.37 | 71.56 | 73.79 | 73.81 | 68.61 | 68.55 | 0.26 | 71.34 | 68.54 (ff_cold) |
| efficiency_stretch | 71.37 | 71.56 | | | | | 0.26 | 71.34 | 71.34 (tt) |
| papr_tracking | 0.6053 | 0.6056 | | | | | 0.05 | 0.6041 | 0.6041 (tt) |
| ripple | 40.8 | 40.8 | 39.68 | 39.68 | 41.15 | 41.15 | 0.00 | 40.76 | 41.12 (ff_cold, 1.6 V) |
| ripple_ss_hot_high_supply | | | 44.09 | 44.09 | | | 0.00 | | 44.02 (ss_hot) |
| switcher_share | 98.53 | 98.53 | 97.51 | 97.51 | 98.84 | 98.85 | 0.01 | 98.53 | 97.46 (ss_hot) |
| switching_frequency | 16.17 | 16.17 | 6.398 | 6.398 | 17.8 | 17.8 | 0.00 | 16.25 | 6.362 (ss_hot, 2.4 V) |
| falling_edge_dead_time | 0.5048 | 0.5048 | 1.011 | 1.011 | 0.3141 | 0.3141 | 0.17 | 0.5029 | 0.9962 (ss_hot, 2.4 V) |
| sw_below_ground | 2.593 | 2.593 | 4.355 | 4.355 | 1.639 | 1.639 | 0.63 | 2.584 | 4.34 (ss_hot, 2.4 V) |
| shoot_through | 1.92e-06 | 1.92e-06 | 6.33e-06 | 6.33e-06 | 2.38e-06 | 2.38e-06 | 0.01 | 1.919e-06 | 6.332e-06 (ss_hot, 0.8 V) |
| quiescent_current | 6.608 | 6.608 | | | | | 0.00 | 6.608 | 6.608 (tt) |
| quiescent_pwm_at_rail | 0 | 0 | | | | | 0.00 | 0 | 0 (tt) |
| sampler_ratio_error (3 sigma) | 3.344 | 3.344 | | | | | 0.00 | 3.261 | 3.261 (tt, -30 mA) |
| sampler_range | -0.7815 | -0.7815 | 2.932 | 2.932 | -0.7462 | -0.7462 | 0.00 | -0.7813 | 2.932 (ss_hot) |
| sampler_step_overshoot | 27.22 | 27.22 | 23.71 | 23.81 | 29.87 | 29.87 | 0.44 | 32.09 | 34.69 (ff_cold) |
| sampler_step_settle | 14.77 | 14.77 | 19.91 | 19.91 | 11.39 | 11.39 | 0.04 | 15.25 | 21.21 (ss_hot) |
| tracking_start_bias | 19.93 | 19.93 | 20.03 | 20.02 | 21.02 | 21.05 | 0.11 | 19.93 | 15.4 (ss_cold) |
| ripple_start_bias | 19.93 | 19.93 | 20.03 | 20.02 | 21.02 | 21.05 | 0.21 | 19.93 | 15.39 (ss_cold) |
| papr_start_bias | 19.94 | 19.94 | | | | | 0.01 | 19.96 | 19.96 (tt) |
| quiescent_start_bias | 19.94 | 19.94 | | | | | 0.00 | 19.94 | 19.94 (tt) |
| tracking_start_error | 9.588 | 8.157 | 7.018 | 17.41 | 0.5659 | 7.123 | see below | 10.47 | 10.47 (tt) |
| ripple_start_error | 15.37 | 7.497 | 27.02 | 18.92 | 3.804 | 14.29 | see below | 13.78 | 17.94 (ss_hot, 0.8 V) |
| papr_start_error | 4.136 | 7.3 | | | | | see below | 10.18 | 10.18 (tt) |
| quiescent_start_error | 0.06805 | 0.06805 | | | | | 0.00 | 0.06805 | 0.06805 (tt) |

Every figure but the start errors stays within 0.7 % of the old deck's. The
start errors are a single sample of out less the envelope, and out carries
40 to 50 mV of ripple there, so the sample moves within the ripple with the
phase of the switching at the guard time. Every one stays below half of its
50 mV bar. Where a figure is more than 2 % from the README, the old deck on
the schematic gives the same value, so the netlist accounts for it: the step
overshoot and settling and the sampler's 3 sigma move with the extracted
sampler's wiring.

We also ran the tracking bench at ss_cold, because the model bench's
transistor sine moved most there (doc/model.md). The tracking error went from
0.6345 to 0.6536 % (+3.0 %) and the efficiency from 75.65 to 75.69 %. The
loop switches only five or six times in each envelope period there, and the
phase of those edges on the sine drifts slowly from one envelope period to the
next, so the error over a record depends on where the start leaves that
phase. The new start lands at another point of this drift, not in another
state of the loop. Note that ss_cold, not ss_hot (0.647 %), is now the worst
corner of tracking_error, 1.5 % above the README's worst.

Both planted faults are still caught with the new decks, on copies of
0610703 with each patch applied and the blocks on their schematics.
one_sided_hysteresis fails switcher_share at every corner (92.66 % at tt,
91.31 % at ss_hot, 92.81 % at ff_cold, 93.16 % at ss_cold; the README gives
91.3 % at ss_hot). comparator_bias_doubled fails model_switching_frequency_top
at ss_hot with 4.367 MHz (4.34 MHz in the README).

The model bench is compared in doc/model.md.

Runs, all in build/runs of the bench worktree:
- old decks: `old_tt`, `old_corners` (ss_hot, ff_cold), `old_papr`,
  `old_samples` (30 seeds at tt), `old_tracking_ss_cold`, `old_model` and
  `old_model_ss_cold`, from a copy of c6fa30a;
- new whole-circuit decks: `new_tt`, `new_corners` and `new_papr` (2746631),
  `new_tracking_ss_cold` (9b731ae);
- new sampler decks: `new_sampler2` and `new_samples2` (46ed530);
- model: `model_corners` (make model-corners at 9b731ae);
- faults: `fault_osh_tt`, `fault_osh_ss` (ss_cold, ss_hot), `fault_osh_ff`
  and `fault_cbd`.

The new whole-circuit runs still carried the .ic values on env and xamp.zn
that 9b731ae removed. Those values have no effect, and the iteration counts
of the tt deck with and without them are equal.

## CPU time

Each pair ran side by side on two cores of the shared machine, old deck and
new deck at tt, from copies of the run folders with `rusage all` after the
run. The iteration count is the steadier measure, because a CPU second on this
machine varies by up to a fifth with the load of the other cores.

| Bench (one run at tt) | CPU, old (s) | CPU, new (s) | Iterations, old | Iterations, new | CPU saved |
|---|---|---|---|---|---|
| ripple, 1.6 V | 232 | 168 | 80719 | 58357 | 28 % |
| tracking | 256 | 209 | 98338 | 75626 | 18 % |
| papr | 505 | 430 | 174192 | 152744 | 15 % |
| quiescent | 25.5 | 12.4 | 11594 | 5907 | 51 % |
| sampler, 2.4 V, -30 mA | 7.8 | 5.3 | 3570 | 2345 | 32 % |
| sampler_step, 1.6 V, 0 mA | 17.6 | 8.3 | 9523 | 4168 | 53 % |
| model, whole bench | 315 | 259 | | | 18 % |

The model bench's transistor sine took 216 s of it before and 160 s after. At
the other corners the bench no longer runs it, and its wall time fell from
about 274 s to 93 s at ss_hot and from 348 s to 98 s at ff_cold.

The old start was cheap per microsecond, because little switches while the
supplies ramp over 1 us. The runs whose windows are long (tracking, papr)
therefore save less than their length suggests. The sign-off runs 17 ripple
runs (with the one-sided hysteresis fault), 4 tracking runs, 136 sampler runs
in two configurations, 36 step runs and the model bench at 8 corners (with
its fault). From the figures above, we expect these changes to save about
55 core-minutes of a sign-off.
