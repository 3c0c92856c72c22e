Design review of the plan
=========================

The plan was reviewed against the specification and the locked limits by
hand calculation, before any circuit was drawn. Each fault below was shown
with a failing case. The plan was fixed, and no limit was eased. A second
reading of the plan and the specification added S1 to S3, again with no
simulation behind them. Each of those now has a run of its own. The last column names the bench or row that covers
each case, and says whether that check runs in CI now or comes later.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One isense node cannot carry both replica currents. The PMOS path
       needs it below out and the NMOS path above, so at out = 0.8 V the
       PMOS half cuts off and the high side never turns on.
     - serious
     - Each replica has its own drain hold at out. The PMOS replica folds
       through an NMOS mirror and the NMOS replica through a PMOS mirror,
       summed at isense, with the comparator's polarity flipped.
     - Now: row sampler_range (0.8 and 2.4 V, +-30 mA, every corner) and
       switching_frequency at 0.8 and 2.4 V.
   * - R2
     - The ripple budget took L_eq = 1/(2 pi f_u gm2). With large output
       gates L_eq = (C1 + Cc)/(gm1 gm2), about 110 mV of square ripple at
       ss_hot for the first sizing.
     - serious
     - N = 50, output pair at L = 0.5 um, gm1 and gm2 raised, sw edges of
       2 to 3 ns. Quiescent budget redone.
     - Now: ripple row at every corner, row output_impedance (abs(Zout) at
       10 MHz at most 1.4 ohm), quiescent_current.
   * - R3
     - The .ac benches held sw with a voltage source. Through the 0.2 ohm
       inductor each mV of error puts 5 mA into the output pair, so
       bandwidth and phase margin were judged at a false bias point.
     - serious
     - The inductor's sw end is fed by a DC current equal to the load
       current, with a large capacitor to ground. The amplifier's DC output
       current is printed.
     - Now: rows linear_ac_amplifier_current and
       stability_amplifier_current (at most 2 mA) at every corner.
   * - R4
     - No row checked the current split. The amplifier alone reaches the
       efficiency limit on the sine, and a one-sided hysteresis leaves every
       row met.
     - serious
     - Locked row switcher_share (at least 95% of the load's average
       current through the inductor at 1.6 V).
     - Now: ripple bench at every corner. The planted fault
       one_sided_hysteresis failed switcher_share until it moved to the
       comparator's own bench for its cost (X6), where it must fail
       hysteresis_center.
   * - R5
     - The whole-circuit transients have no valid DC operating point, so
       Newton fails or starts from a shoot-through middle state.
     - serious
     - Every whole-circuit run starts with uic and prints the bias current
       and abs(out - env) once the loop repeats itself. The quiescent run
       prints how far pwm sits from a rail. The runs first rose from zero on a
       1 us supply ramp and read the guards at 1.5 us. They now rise in 20 ns
       from out and the coil current set near the loop's own state and read
       them at 0.5 us (doc/bench_start.md), and the standby bench powers the
       circuit up from zero and wakes it at every corner.
     - Now: the start-up guard rows of tracking, papr, ripple and
       quiescent, quiescent_pwm_at_rail, and the standby rows.
   * - R6
     - The sampler's mismatch budget left out the kit's 3 nm length error
       and the fold mirrors, and sat inside the spread of a 30-sample sigma.
     - serious
     - N = 50, replica and fold-mirror areas sized from a 0.5% systematic
       and 0.7% sigma budget.
     - Now: sampler_ratio_error (30 seeds) in CI, and make mismatch (300
       seeds at tt, ss_cold, ss_hot and ff_cold on the extracted sampler,
       doc/sampler_mismatch.md): every band within 4 %, widest at ff_cold,
       -30 mA (-3.11 to 3.46 %).
   * - R7
     - The loop delay left out the drivers and the dead time, so the
       switching frequency fell below 5 MHz at 2.4 V on ss_hot while a
       1.6 V-only check passed.
     - serious
     - Delay budgeted end to end, I_H = 9 mA, switching_frequency locked
       at 0.8, 1.6 and 2.4 V.
     - Now: switching_frequency at every corner and level.
   * - R8
     - The first PMOS sizing had a saturation voltage of 0.65 V at 25 mA,
       more than the 0.6 V left at 2.4 V on ss_cold.
     - serious
     - Output PMOS sized for under 0.35 V of saturation voltage at 30 mA
       on ss_cold.
     - Now: tracking_error at ss_cold and phase_margin at 2.4 V on
       ss_cold.
   * - S1
     - Both ripple terms grow with the supply, and the slow, hot corner
       runs only at 3.0 V. At 3.6 V the plan's own figures give about
       61 mV against 60 mV.
     - serious
     - Run the whole-circuit ripple bench at ss_hot with the supply at
       3.6 V, against the same 60 mV.
     - Now: project row ripple_ss_hot_high_supply. The other crossings
       come with the corners work.
   * - S2
     - The switching-frequency budget ignored the drop across the switch
       and the inductor. At 96 mA and 2.4 V on ss_hot the rising slope
       loses 0.16 V, which gives about 4.1 MHz.
     - serious
     - Switch on-resistance budgeted at 1 ohm at ss_hot (0.92 ohm PMOS and
       0.80 ohm NMOS at 100 mA in a scratch schematic deck of the switching
       stage), and the delay
       budget of 11 ns at ss_hot includes the sampler.
     - Now: switching_frequency at 2.4 V on ss_hot.
   * - S3
     - The sampler's local loops (drain holds, fold mirrors) are feedback
       amplifiers whose stability no row shows. A ringing loop passes the
       static ratio row and the whole-circuit rows.
     - moderate
     - A step-settling bench on the sampler, and more compensation on both
       drain-hold loops.
     - Now: project rows sampler_step_overshoot (at most 25%, still missed
       and listed) and sampler_step_settle (at most 25 ns), at every corner,
       0.8, 1.6 and 2.4 V and -30, 0 and +30 mA, on the extracted sampler.
       The overshoot is taken against the output pair's current, which the
       replicas copy, not against the amplifier pin's.

Review of the first cut
=======================

The first cut was then read as netlists and waveforms (ripple runs at tt,
ss_hot and ff_cold with the switch gates, pwm, isense and the coil and load
currents), and the plan's sections on margins, layout and the model were
reviewed with it. Findings V4, V5, V9 and V10 concern the model and are
answered with it (doc/model.md).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At each falling sw edge the NMOS switch's body diode carried up to
       105 mA with sw near -1 V for 4 ns at tt and about 6 ns at ss_hot,
       because the NMOS gate waited for the PMOS gate sense and then rose
       slowly. It costs efficiency, injects into the substrate and adds to
       the loop delay where the switching frequency is lowest.
     - serious
     - An sw sense turns the NMOS on as soon as pwm is low and sw has fallen
       below about 0.6 V, and clamps the PMOS gate against the Miller kick.
     - Now: project rows falling_edge_dead_time (at most 2 ns with sw below
       -0.4 V while pwm is low), sw_below_ground (at most 5 ns a period) and
       shoot_through (at most 1 mA through both switches), ripple bench at
       every corner and level.
   * - V2
     - With 20 pF and no resistive load the amplifier rang near 250 MHz and
       oscillated while sourcing 30 mA. A backed-off PA driver draws far
       less than 25 ohm would.
     - serious
     - Output snubber of 20 ohm and 205 pF from out to gnd.
     - Now: project row phase_margin_light_load (at least 45 deg with
       250 ohm and 20 pF, and with 20 pF alone, at 0.8, 1.6 and 2.4 V, every
       corner). With 20 pF alone and 30 mA of DC the margin is 28.5 deg,
       printed by the stretch row phase_margin_light_load_30ma.
   * - V3
     - The 55.6 mV ripple at ff_cold was mostly a 2 ns spike at the rising
       sw edge, where the step of the inductor's parallel-resistance current
       reaches the output faster than the amplifier answers. Slowing the
       edges trades against V1 and the switching frequency.
     - moderate
     - The ripple bench now splits the ripple into its square part and the
       rest. The spike set it at tt and ff_cold, the two were equal at
       ss_cold and ss_hot. The snubber of V2 cut the spike by about a third
       and left the square part and the edges as they were.
     - Now: ripple row at every corner, and the ripple bench's
       ripple_square_mv and ripple_spike_mv figures. Ripple at 0.8 and
       2.4 V is printed and recorded in the README.
   * - V4
     - The model's ripple estimate had no rule for its rms. The transistors'
       ripple is a small square and a 2 ns spike, so its rms is well under a
       third of its peak to peak, and an estimate read as a triangle, sine or
       square would alone use most of model_agreement's 0.5 % window.
     - serious
     - The estimate has two parts with their own rms, the square part
       A sqrt(D (1 - D)) with A = VDD L_eq/L, and the spike
       A sqrt(2 t_edge f) with A = L_edge (VDD/Rp)/t_edge. L_eq is read where
       the amplifier works. The output pair's gm rises with its current, so
       L_eq at 10 MHz falls from 15 nH at zero current to 7 nH at +-12 mA
       (tt, 1.6 V, the model bench's amp_ac block run on the schematic
       amplifier). The model takes the rms of L_eq over the currents that
       the coil's triangle sweeps, and L_edge at the triangle's ends, each at
       0.8, 1.6 and 2.4 V. Read at zero current alone, the estimate was 40 %
       high at tt (model bench, hand run before commit b273f0c).
     - Now: project row model_ripple_estimate (model's ripple rms over the
       transistors' on the same sine, 0.67 to 1.5, every corner). The ripple
       bench prints the transistors' ripple_rms_mv at each level.
   * - V5
     - The planted model fault could not fail a row. Doubling the hysteresis
       moves model and transistors together, and model_agreement does not
       move.
     - serious
     - Project rows on the model's own figures at every corner: its error
       (at most 3 %), efficiency (at least 45 %) and switching frequency at
       the sine's lowest and highest points (5 to 20 MHz) and at its peak (at
       most 20 MHz). The planted fault draws the bias cell's comparator mirror
       at twice its width, which doubles the hysteresis.
     - Now: the faults check of signoff/babtrack.toml, which must fail
       model_switching_frequency_top.
   * - V6
     - Once the comparator is drawn, the whole circuit simulates its
       extracted netlist, so a fault that patches only its schematic changes
       nothing that is simulated.
     - serious
     - The one-sided hysteresis fault patches the comparator's schematic and
       its Magic script, and rebuilds the layout.
     - Now: the faults check of signoff/current_comparator.toml, which must
       fail hysteresis_center on the extracted comparator (until X6 it was
       signoff/babtrack.toml's, failing switcher_share).
   * - V7
     - The replica area is tied to the output pair: 1500 um by 0.5 um over
       N = 50 is 15 um2 a replica, against the 40 um2 that the NMOS
       replica's share of the mismatch budget needs. A smaller N drops the
       hysteresis in amplifier current and raises the switching frequency
       at ff_cold, unless the comparator changes with it.
     - serious
     - Mismatch was turned on one device group at a time. The NMOS replica
       dominates at -30 mA (sigma 1.08 % of 1.26 %). Only the NMOS half
       moved to 1:25, with a 2:1 fold to isense, so N stays 50 at isense and
       the comparator, the ratio measure and the .ac fixture's PMOS replica
       are unchanged. The fixture's NMOS replica load doubled.
     - Now: sampler_ratio_error (30 seeds on the extracted sampler) in
       signoff/current_sampler.toml and signoff/babtrack.toml, sampler_range
       at every corner, quiescent_current, and make mismatch with 300 seeds
       at every corner (doc/sampler_mismatch.md).
   * - V8
     - A resistor drawn at the wrong length in the sampler would move
       nothing that a met row judges, because its only resistors are the
       nulling resistors, which carry no DC.
     - serious
     - The planted layout fault is a stray track end that runs the
       comparator's vy net about 3 mm past the cell. DRC and LVS pass, and
       only the extracted netlist carries its capacitance.
     - Now: the faults check of signoff/current_comparator.toml, which must
       fail comparator_delay_tt.
   * - V9
     - The two-tone record stays below the model's slope limits, so its
       third-order products would show only the solver's tolerance, and
       crossover distortion had no term.
     - moderate
     - The model's amplifier follows a cubic fit to a DC sweep of the
       amplifier at zero current, and its spectrum is set beside one
       transistor run of the same tones (doc/two_tone.md).
     - Now: the model bench's two_tone figures at every corner. Once, outside
       CI: make two-tone.
   * - V10
     - The model's loop delay took only the comparator's 4 ns.
     - moderate
     - The delays come from one block run of amplifier, sampler, comparator,
       switching stage and bias cell, with the amplifier's current ramped
       across the thresholds at the coil's slopes, from threshold to sw. The
       rising and falling delays are kept apart, because each overshoots on
       its own slope, and are taken at 0.8, 1.6 and 2.4 V. The step of the
       parallel resistance's current at each edge shortens the travel.
     - Now: the model bench prints the model's and the transistors'
       switching frequency at the sine's ends, and project rows hold the
       model's own at every corner.
   * - V11
     - Eight PMOS devices have their bulk on their own source, so one n-well
       at avdd fails LVS, and with three replica fingers one end of a row is
       a drain, where a dummy is not shorted on every terminal.
     - moderate
     - Own-bulk PMOS devices sit in their own n-wells, and every dummy is
       shorted on all terminals.
     - Now: the lvs checks of signoff/current_sampler.toml and
       signoff/current_comparator.toml.

Review of the built specification
=================================

The built design was run in a clean clone (every locked row met at the four
corners with the drawn sampler and comparator), its netlists and ripple
waveforms were read, and the plan beyond the specification (standby, split
grounds, the rest of the core drawn) was reviewed with them. The ground bounce
figures of W10 come from a bench with bond wires run on the schematic with the
ground renamed, before any fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - In standby, pgate at avdd and ngate at ground put the whole supply
       across the class-AB control pair, whose gates hang on diode stacks
       with no feed. They drift on sub-threshold current, about 0.5 mA at
       2 us and still 15 to 20 uA at 100 us, so the standby current never
       settles inside a bench.
     - serious
     - vabp is clamped to avdd and vabn to vss in standby as well as the
       output gates. The standby current is read twice, 1 us apart, and the
       two readings must agree within 5 %.
     - Now: rows standby_current and standby_drift at every corner. The
       planted fault standby_class_ab_unclamped leaves the class-AB clamps
       out and must fail standby_current.
   * - W2
     - The comparator could not hold pwm low on en_b alone. Its followers
       keep isense near the 1.45 V trip point, where the input inverter
       draws about 0.2 mA, and with isense at avdd the sinking follower
       conducts from the clamp to ground.
     - serious
     - A PMOS on en clamps isense to avdd, an NMOS on en opens the sinking
       follower's drain, and an NMOS on en_b holds the hysteresis sinks off.
       The series NMOS is sized so that less than 0.1 V falls across it.
     - Now: standby_current; comparator_delay_tt and comparator_delay on the
       extracted comparator, which carries the new devices.
   * - W3
     - A CPU budget of 150 core-minutes did not close: the whole-circuit
       transients alone cost about 130 core-minutes, and the sampler's
       mismatch runs, extraction and DRC about as much again, while running
       one job a core saves wall time only.
     - serious
     - The CPU time of every bench and fault is recorded in a table and the
       budget is kept from it. Whole-circuit and sampler runs start near
       their operating point, the model bench runs the transistors' sine at
       tt only, and the standby current comes from a run that never switches.
       The drawn cells are simulated from the project's own extraction, with
       each transistor's fingers merged as the schematic draws it, which
       takes the whole circuit from 389 devices to 226 (doc/extraction.md).
       Bar 200 core-minutes, aim 150.
     - Now: .ci/run prints its wall and CPU time and the time of every
       bench from its run folders; doc/cpu_time.md. With all five cells
       drawn the whole circuit holds 229 devices, and the clean-clone run of
       5d7466a took 181 core-minutes: the bar is met, the aim of 150 is not.
   * - W4
     - Capacitance-only extraction shows no wire resistance, and the
       replicas share their source nets with the output pair. At 30 mA each
       mV of source offset moves the ratio by about 0.6 %, so 0.1 ohm between
       the pair's and the replicas' sources would take the ratio error from
       3.3 % to about 5.2 % with CI green.
     - serious
     - Kelvin taps from the output pair's source straps for the replicas'
       sources, within 0.5 mV at 30 mA. The switching stage has a ground pin
       of its own (pvss).
     - Now: hand figures from the drawn widths in the layout notes of the
       amplifier and the switching stage (doc/layout_linear_amplifier.md,
       doc/layout_switching_stage.md), with the Kelvin tap points on the
       output pair's source straps. Later: an rc extraction of the assembled
       amplifier and sampler, listed in signoff/pending
       (sampler_ratio_kelvin_rc).
   * - W5
     - Figures read devices by name inside blocks still to be drawn (the bias
       guard, the switch currents, the output pair in the step bench). The
       sign-off renumbers extracted devices, so drawing a block would void
       every run that reads one.
     - serious
     - The failing case needs signoff's own extraction, which numbers the
       devices. The sign-off simulates the project's extraction instead,
       which writes each merged device under its schematic instance's name
       (xoa, xpsw, xnsw, xmop1 to xmon10), so the probes stay on the devices
       they read. No port or supply current gives the switch currents or the
       output pair's halves apart from the drivers' and capacitors' currents,
       so moving them would have changed the figures. A unit test checks
       after make layout that every device probe of the benches resolves in
       the netlist that the sign-off simulates for its block.
     - Now: tests/probes.test; the bias guard at tt read 19.94 uA on the
       extracted bias cell as on its schematic, and the ripple bench's
       dead-time and shoot-through figures at tt were met on the extracted
       amplifier and bias cell.
   * - W6
     - Sleeping from 2.4 V into a light load, the grounded switch leaves the
       coil against the load's 20 pF and the snubber's 205 pF. out rings to
       about -1.6 V with 20 pF alone, where the output NMOS conducts in
       reverse.
     - serious
     - An NMOS of about 25 ohm from out to vss while en is low overdamps the
       tank.
     - Now: rows sleep_undershoot (at least -0.3 V) and wake_overshoot at
       every corner, with 25 ohm and with 20 pF alone.
   * - W7
     - ngspice takes a node named gnd as its global ground inside every
       subcircuit, so the IP's ground port was node 0 whatever a bench
       connected to it, and a split ground would have been shorted silently.
     - serious
     - The ground ports are vss in every block and the top level, and pvss
       for the switching stage, in the schematics and the layout labels.
     - Now: ripple_bond_wires, whose bench shows vss and pvss move.
   * - W8
     - The sign-off took 2459 s on one machine and 1934 s on another, over
       the 30-minute aim, and the longest run ended last with the other cores
       idle.
     - moderate
     - One run a core, with the longest runs first, and the CPU table of W3.
     - Now: .ci/run's printed wall and CPU time.
   * - W9
     - The .ac fixture's 1 uF on sw resonated with the coil near 107 kHz, and
       the ff_hot_low crossing read a bandwidth of 0.104 MHz.
     - moderate
     - 1 F on sw, which puts the resonance near 107 Hz, below every sweep.
     - Now: linear_ac at every corner; the ff_hot_low crossing read
       164 MHz (doc/crossed_corners.md).
   * - W10
     - With one ground pin behind bond wires, the ground bounced 122 mV at tt
       and 164 mV at ff_cold at the switching edges, and the output ripple at
       1.6 V rose to 73 and 81 mV, past the 60 mV row.
     - serious
     - The switches' current returns through pvss alone. 300 pF of MOS
       decoupling from pvdd to pvss sits beside the switches and 100 pF from
       avdd to vss.
     - Now: project row ripple_bond_wires (at most 60 mV at 1.6 V, tt and
       ff_cold) on a bench with two bond wires on every supply and ground
       pin; the bounce of vss and pvss is recorded in doc/grounds.md.

Review of the drawn core
========================

The drawn core (all five cells extracted) was run in a clean clone, and the
plan for the sampler and the top level was reviewed with it by hand
calculation. X2 was confirmed by a sampler run on an extraction with
resistance. X1, X2 and X6 to X8 are built with the sampler below. X3 to X5
and X9 belong to the top level, which is not drawn yet, so their fixes are
planned and their checks come with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - A regulated cascode as the sampler's drain hold does not fit the
       range. With the replica's drain as the cascode's source, a PMOS
       cascode's gate sits near -0.4 V at 0.8 V on ss_cold and 3.0 V, and an
       NMOS cascode's near 3.5 V at 2.4 V. A cascode of the mirror's own
       type puts the signal current back through the loop.
     - serious
     - The headroom of every device in both halves was tabulated at 0.8 and
       2.4 V on ss_cold, and the forms without a loop were judged on it.
       Each common-gate form works over part of the range only, and the
       complementary pair of forms that covers it needs about 3.8 mA of fold
       bias, past the 8 mA quiescent row. The hold stays a loop, and the
       output copy's gates now hang on a 2.5 or 5 kohm resistor from the
       loop's gate node, so isense follows the filter's pole and not the
       loop's peaking (doc/current_sampler.md). The overshoot went from
       34.9 % to 10.2 % on the drawn sampler.
     - Now: sampler_step_overshoot and sampler_step_settle at every corner,
       0.8 to 2.4 V and -30 to +30 mA; the headroom table in
       doc/current_sampler.md.
   * - X2
     - The replicas' own source leads carry their whole current, and a
       capacitance-only extraction takes them as shorts. The first drawn
       sampler reached its replicas through 0.2 um straps with single via
       cuts, about 43 ohm (NMOS) and 32 ohm (PMOS), and read -5.1 % and
       -11.6 % nominal ratio error at tt with resistance against -0.28 % and
       +0.12 % without.
     - serious
     - Replica source leads drawn for at most 0.5 mV at full replica current
       from their own pins (kelvin_p, kelvin_n), drains and fold sources
       likewise, and the sampler's own configuration judges its ratio row
       on an extraction with resistance.
     - Now: sampler_ratio_error in signoff/current_sampler.toml (rc), 2.31 %
       at tt in the run of 4c6ebba; the nominal ratio error at tt with and
       without resistance agrees within 0.29 %; the lead table in
       doc/layout_current_sampler.md.
   * - X3
     - An rc check of the Kelvin path on the top level cannot run: the ratio
       needs an inner net of the top level, the loop closes inside the IP,
       and rc on the top level puts resistance on every net of its flat
       extraction.
     - serious
     - The top level stays capacitance only. The Kelvin and shared paths are
       drawn to budget and their resistance given from the drawn geometry at
       the worst sheet and via resistance.
     - Later: the top level's layout notes; sampler_ratio_kelvin_rc stays
       in signoff/pending until then.
   * - X4
     - Listing the drawn top level in the whole circuit's configuration
       hides the leaf cells' layouts, so every bench that instantiates a
       leaf directly would fall back to its schematic without a warning.
     - serious
     - The whole circuit keeps its five leaf cells, and the top level's own
       wires and decoupling replace the estimated wire loads of the
       top-level subcircuit. The top level has its own configuration.
     - Later: the top level's configuration.
   * - X5
     - Splitting vss from pvss with Magic's digisub marker: Magic writes it
       on a layer that the kit's LVS does not split the substrate under, so
       the kit's own LVS of a chip would short the grounds.
     - serious
     - The switching stage's NMOS devices in an isolated p-well, proven on a
       one-device cell first, or its taps on vss with pvss on the sources
       alone.
     - Later: the top level's LVS and ripple_bond_wires.
   * - X6
     - The top level adds DRC, LVS and extraction to every CI run and to
       every fault copy, against the room left under the 200 core-minute
       bar.
     - moderate
     - The fault one_sided_hysteresis moved from the ripple bench (four runs
       of about four minutes) to the comparator's own bench, where its slip
       moves the window's centre past hysteresis_center. The top level's
       extraction is to reuse the leaves'.
     - Now: the faults check of signoff/current_comparator.toml and
       .ci/run's printed CPU time.
   * - X7
     - A margin aim set at tt: the 300-seed bands at ff_cold were about 1.2
       times those at tt, so a sampler at 3.2 % at tt reads about 3.8 % at
       ff_cold, and the 30-seed figure has its own spread of about 13 %.
     - moderate
     - The aim is the 300-seed band at ff_cold and -30 mA within 3.2 %, about
       2.7 % from the 30 seeds at tt, after the spread was split by source
       (doc/sampler_mismatch.md).
     - Now: sampler_ratio_error in both configurations (2.31 % and 2.28 %
       at tt in the run of 4c6ebba); the 300-seed band at ff_cold and
       -30 mA on the extraction with resistance, 2.77 % (2.33 % at tt), in
       doc/sampler_mismatch.md. make mismatch at ss_cold and ss_hot was not
       run on the redrawn sampler.
   * - X8
     - A ratio below 1:50 at isense moves the comparator's window past its
       met rows (hysteresis_half_width, the centre, the bench's ramp).
     - moderate
     - isense stays at 1:50. A replica grows inside the sampler with a
       larger fold instead.
     - Now: the comparator's rows, unchanged.
   * - X9
     - The amplifier's drain path already uses 0.096 ohm of its 0.1 ohm to
       the middle of its out bus, and a pin at the nearest edge beyond the
       sampler lies about 80 um further.
     - moderate
     - The out pin where the middle of the out bus meets the IP's edge, its
       strap budgeted apart at 10 mohm.
     - Later: the top level's layout notes.
   * - X10
     - Wake time and undershoot claimed beyond the standby bench's one en
       window; switch stress missing at wake-up and sleep and from the open
       items; quiescent level unnamed.
     - moderate
     - Each statement bounded to what was run.
     - Now: doc/datasheet.md, README, signoff/pending.
