# Release run

We ran `signoff run CONFIG --release` once on each configuration, on commit
a4f14e6 on 2026-12-20 (the working tree had edits in doc/ only), side by side as CI runs them (signoff/babtrack.toml
with eight runs a core, the two drawn cells' configurations niced), on
8 cores. A release run holds the same bars as `signoff run`, and nothing may
stay open in signoff/pending.

| Configuration | Verdict | Checks | Time |
|---|---|---|---|
| signoff/babtrack.toml | SIGNOFF FAIL | lock passed, spec failed (37 of 38 items), faults passed (2 of 2) | 1700 s |
| signoff/current_sampler.toml | SIGNOFF PASS | lock, pex, lvs, drc (zero errors), spec (2 of 2) passed | 1171 s |
| signoff/current_comparator.toml | SIGNOFF PASS | lock, pex, lvs, drc (zero errors), spec (5 of 5), faults (1 of 1) passed | 1205 s |

The whole circuit fails its release on one row, sampler_step_overshoot, at
34.69 % (ff_cold, 1.6 V, 0 mA) against 25 %. The row is open in
signoff/pending after three recorded compensation attempts
(design_failures.md), and it has no out_of_reach entry in the locked limits,
so it may not stand at a release. Every other row of the configuration held
at every corner, model_agreement included (0.012 % at tt). Both planted
faults were caught, comparator_bias_doubled by model_switching_frequency_top
and one_sided_hysteresis by switcher_share. The stretch row
phase_margin_light_load_30ma was printed as missed (28.4 deg) and gates
nothing.

The project's own open items in signoff/pending, the two crossed-corner cases
and the stretch row, have no key that signoff judges, and the release run
did not report them.

Each configuration's values.csv from the release run is identical, line for
line, to that of the clean-clone CI run of 8d1a5d8 (README, datasheet.md),
which ran the same circuits and benches (compared with diff).
