# Sampler mismatch

The locked row sampler_ratio_error holds the ratio error within 4 % (mean
plus and minus 3 sigma over 30 fixed seeds at tt, +30 and -30 mA, 1.6 V). It
is judged twice. The sampler's own configuration simulates signoff's flat
extraction of the drawn sampler with wire resistance, where each finger is a
device and draws its own length and width error. The whole circuit's
configuration simulates the project's merged extraction without resistance,
where each schematic instance draws once, as the kit's model intends
(extraction.md). We hold the sampler to 2.7 % at tt in both, and to 3.2 % for
the 300-seed band at ff_cold and -30 mA, the widest band.

## The drawn sampler

Figures of the sampler as drawn at commit 4c6ebba (NMOS replica at 1:12.5
with a 4:1 fold, resistive copy filters, replica leads drawn to their budget,
doc/current_sampler.md and doc/layout_current_sampler.md):

| Run | +30 mA | -30 mA | Aim |
|---|---|---|---|
| 30 seeds at tt, sampler's configuration (rc, flat) | -2.17 / +1.40 % | -2.31 / +2.16 % | 2.7 % |
| 30 seeds at tt, whole circuit (c, merged) | -2.17 / +1.97 % | -2.28 / +1.78 % | 2.7 % |
| 300 seeds at ff_cold, sampler's configuration (rc, flat) | -2.43 / +2.10 % (mean -0.16 %, sigma 0.76 %, extremes -2.59 to +2.27 %) | -2.77 / +2.65 % (mean -0.06 %, sigma 0.90 %, extremes -2.55 to +2.45 %) | 3.2 % |
| 300 seeds at tt, sampler's configuration (rc, flat) | -2.25 / +1.88 % (mean -0.19 %, sigma 0.69 %, extremes -2.44 to +2.09 %) | -2.33 / +2.22 % (mean -0.05 %, sigma 0.76 %, extremes -2.19 to +2.01 %) | |

The 30-seed rows come from the clean-clone CI run of 4c6ebba. The 300-seed
runs are `signoff sim signoff/current_sampler.toml sampler --corner ff_cold
--samples 300 --at iout=-0.03` (and `iout=0.03`), and `--corner tt
--samples 300` for both currents, on the same tree, 10 to 25 s a run
depending on what else ran beside them. The band at ff_cold is about 1.2
times that at tt, as before. Both aims are met. `make mismatch` runs
every corner and both currents, some 2,400 runs on the extraction with
resistance, and was not run whole: ss_cold and ss_hot have no 300-seed band
for the drawn sampler yet, and the tables below that predate it are marked
as such.

The flat extraction draws the length and width errors once a finger, so a
fold mirror of four-finger units reads a little less spread there than in
the merged netlist. The replicas are single-finger instances and draw the
same way in both. The split below found the fold mirrors' length term small,
and the two configurations' worst figures at -30 mA lie within 0.03 % of each
other in the CI run above.

## Mismatch by source

We split the spread by source at ff_cold, the corner with the widest band,
with mismatch on one group of devices at a time and `mm_ok=0` on every other
device. Each group ran in a scratch configuration (not in the tree) made from
signoff/current_sampler.toml, with copies of the merged extraction
(capacitance only) of commit 015d9db, the schematic amplifier and the
comparator, as
`signoff sim CONFIG sampler --corner ff_cold --samples 60 --at iout=-0.03 -j 2`
and the same at `iout=0.03`. The replicas' two terms were parted by setting the
kit's length and width sigmas to zero in one run and its VT and mobility sigmas
to zero in the other. A sigma from 60 seeds is good to about 9 %. The run with
every device on took 120 seeds.

| Group | Devices | Sigma at -30 mA | Share | Sigma at +30 mA | Share | Seeds |
|---|---|---|---|---|---|---|
| Replicas, VT and mobility | xrepn1-6, xrepp1-3 | 0.83 % | 39 % | 0.43 % | 22 % | 60 |
| Replicas, length and width | xrepn1-6, xrepp1-3 | 0.60 % | 21 % | 0.48 % | 28 % | 60 |
| Output pair | xmop1-10, xmon1-10 | 0.46 % | 12 % | 0.33 % | 13 % | 60 |
| Fold mirrors | xmn1a-2b, xmp1a-2d | 0.44 % | 11 % | 0.61 % | 46 % | 60 |
| Drain-hold amplifiers | equaliser pairs, their mirrors and tails | 0.087 % | 0.4 % | 0.025 % | 0.1 % | 60 |
| Cascodes and floors | xcn1-2, xcp1-2, xfloorp, xfloorn | 0.055 % | 0.2 % | 0.085 % | 0.9 % | 60 |
| Rest | sampler bias, amplifier less its output pair, comparator | 0.087 % | 0.4 % | 0.087 % | 0.9 % | 60 |
| Sum in quadrature | | 1.21 % | 84 % | 0.96 % | 112 % | |
| Every device | | 1.32 % | 100 % | 0.91 % | 100 % | 120 |

The share is a group's variance over that of the run with every device on,
whose mean was +0.19 % at -30 mA and -0.34 % at +30 mA. The groups add up
within the sampling error. A variance from 60 seeds is good to about 18 %, and
the sums are 16 % under and 12 % over the all-on variance.

A device with `mm_ok=0` draws no random number, so every later device draws
another value in each group's run, and the runs can't be compared seed by seed.
We checked the split with a linear budget instead. A scratch copy of the kit's
hv subcircuits takes a fixed VT shift, length change and mobility factor, which
we applied to one instance at a time with every other device nominal. A
group's sigma is then the sensitivity times the kit's sigma for that instance,
times the square root of the number of like instances. The sensitivities were
the same on the merged extraction and on the schematic. At ff_cold the budget
gives 1.15 % at -30 mA and 0.92 % at +30 mA, with much the same shares (table
below), and 300 seeds of the schematic at -30 mA give 1.13 %.

What the split shows:
- The NMOS replica sets the -30 mA spread, about 69 % of its variance in the
  budget. Its length term is larger than a 1/L estimate. A 3 nm change on one
  0.5 um instance moves its current by 1.4 % at ff_cold and 1.1 % at tt, not
  0.6 %, because the threshold moves with length at 0.5 um. With six
  instances that term alone is 0.58 % of ratio at ff_cold.
- The output pair's share is almost all its own length term (ten instances of
  150 um), which no sizing of the sampler can reduce. It sets a floor of about
  0.48 % at -30 mA.
- At +30 mA the largest term is the NMOS fold mirror of the PMOS half (2 + 2
  units of 72 um2), then the three PMOS replica fingers.
- The drain-hold amplifiers, cascodes, floors and bias together add about 1 %
  of the variance. Their offsets move the replica's drain by a few mV, which
  its output conductance turns into little current.

## Sizing that follows

The sampler was resized in circuits/current_sampler.spice (commit 0c597d5):
- The NMOS replica is twelve instances of the output pair's 10 um finger
  (1:12.5) instead of six (1:25), and folds 4:1 through sixteen input units
  and four output units of the old 40/0.8 PMOS unit. Each side keeps the
  current density of the old fold, so the headroom at 2.4 V is unchanged. The
  NMOS floor doubles to 160 uA, which folds to 40 uA and still cancels the
  PMOS floor at isense, and the input cascode xcp1 doubles to 400 um with it.
- The NMOS fold mirror of the PMOS half goes from 60/1.2 to 90/1.8 units. The
  W/L and so the saturation voltage are unchanged, and its VT and length terms
  fall by 1.5.
- isense stays at 1:50. The equalisers and the compensation are unchanged.
- The NMOS replica of benches/ac_fixture.inc follows (120/0.5 in twelve
  fingers).

Options that were simulated and not taken:
- The PMOS replica at 1:25 with a 2:1 fold would cut the +30 mA budget at
  ff_cold from 0.79 % to 0.63 %. With it, the replicas' gate area lifts
  output_impedance at ss_hot to 1.402 ohm against its 1.4 ohm row (1.383 ohm
  before, 1.394 ohm with the NMOS change alone). The NMOS half at 1:8.3
  (eighteen fingers, 6:1 fold) reads 1.405 ohm on its own. These are
  `signoff sim signoff/babtrack.toml linear_ac` runs at every corner with the
  fixture's replica changed, extracted amplifier, on the tree of commit
  015d9db.
- Fold units of 60/1.2 in the PMOS fold take the -30 mA budget at ff_cold
  from 0.91 % to 0.87 %, and their larger gate on gp raised the worst step
  overshoot at tt from 21.5 % to 28.0 %.
- NMOS fold units of 120/2.4 take the +30 mA budget at tt from 0.72 % to
  0.68 %, and lengthened the worst settling at tt from 16.7 ns to 20.1 ns.

Linear budget at ff_cold, sigma of ratio by group (schematic, old sizing of
commit 015d9db and new sizing of commit 0c597d5):

| Group | -30 mA, old | -30 mA, new | +30 mA, old | +30 mA, new |
|---|---|---|---|---|
| NMOS replica | 0.96 % | 0.68 % | 0.15 % | 0.11 % |
| PMOS replica | 0.08 % | 0.08 % | 0.61 % | 0.61 % |
| PMOS fold, input and output | 0.23, 0.32 % | 0.16, 0.32 % | 0.05, 0.07 % | 0.04, 0.07 % |
| NMOS fold, input and output | 0.11, 0.11 % | 0.07, 0.07 % | 0.43, 0.43 % | 0.28, 0.28 % |
| Output NMOS | 0.48 % | 0.48 % | 0.05 % | 0.05 % |
| Output PMOS | 0.03 % | 0.03 % | 0.28 % | 0.28 % |
| Total | 1.15 % | 0.91 % | 0.92 % | 0.79 % |

At tt the budget's totals are 0.98 % and 0.83 % (old) and 0.78 % and 0.72 %
(new) at -30 and +30 mA.

## Results of the new sizing

All figures below are from the schematic, because the drawn sampler has the
old sizing until its layout is redrawn. The sampler's schematic carries no
wire loads. Runs on the tree of commit 0c597d5 (new) and of 015d9db through a
scratch configuration with the same deck (old).

| Figure | Old | New | Run |
|---|---|---|---|
| 30 seeds, tt, +30 mA | -2.86 / +2.40 % | -2.92 / +2.46 % | `signoff sim signoff/current_sampler.toml sampler --corner tt --samples 30 --schematic` |
| 30 seeds, tt, -30 mA | -2.63 / +2.64 % | -1.99 / +2.11 % | same |
| 30 seeds, ff_cold, +30 mA | not run | -3.17 / +2.71 % | same with `--corner ff_cold` |
| 30 seeds, ff_cold, -30 mA | not run | -2.35 / +2.50 % | same |
| 300 seeds, ff_cold, -30 mA | -3.21 / +3.59 % (sigma 1.13 %) | -2.51 / +3.02 % (sigma 0.92 %) | `--corner ff_cold --samples 300 --at iout=-0.03` |
| 300 seeds, ff_cold, +30 mA | not run | -2.71 / +2.13 % (sigma 0.81 %) | `--corner ff_cold --samples 300 --at iout=0.03` |

The bands are mean plus and minus 3 sigma. The whole circuit's configuration
on schematics (`signoff sim signoff/babtrack.toml sampler --corner tt
--samples 30 --schematic`) draws the same seeds and gives the same figures.

The 300-seed band at ff_cold and -30 mA is within the 3.2 % aim (3.02 %). At
tt the -30 mA side is well within 2.7 %, but the +30 mA side reads 2.92 %.
Its budget gives 2.4 % (mean -0.25 %, sigma 0.72 %), and this set of 30 seeds
draws a sigma of 0.90 %. The PMOS replica is now the largest term at +30 mA,
about 60 % of its variance, and it cannot grow without passing the output
impedance row.

Headroom at ss_cold and 3.0 V (scratch copy of the sampler bench on the new
schematic, drain-source voltage and its excess over the saturation voltage).
Both sizings give the same figures within 10 mV, because each fold keeps its
current density.

| Device | 0.8 V, -30 mA | 0.8 V, +30 mA | 2.4 V, -30 mA | 2.4 V, +30 mA |
|---|---|---|---|---|
| PMOS replica xrepp1 | 2.20 / 2.06 V | 2.20 / 1.69 V | 0.60 / 0.43 V | 0.59 / 0.05 V |
| NMOS cascode xcn1 | 0.22 / 0.08 V | 0.43 / 0.15 V | 1.80 / 1.66 V | 2.01 / 1.72 V |
| NMOS fold input xmn1a | 0.58 / 0.45 V | 0.37 / 0.09 V | 0.60 / 0.45 V | 0.40 / 0.10 V |
| NMOS fold output xmn2a | 0.60 / 0.46 V | 0.39 / 0.10 V | 0.58 / 0.44 V | 0.38 / 0.08 V |
| NMOS replica xrepn1 | 0.79 / 0.49 V | 0.80 / 0.69 V | 2.39 / 2.10 V | 2.40 / 2.26 V |
| PMOS cascode xcp1 | 1.74 / 1.44 V | 1.39 / 1.27 V | 0.22 / -0.13 V | 0.03 / -0.21 V |
| PMOS fold input xmp1a | 0.47 / 0.17 V | 0.80 / 0.68 V | 0.39 / 0.08 V | 0.57 / 0.42 V |
| PMOS fold output xmp2a | 0.46 / 0.16 V | 0.80 / 0.68 V | 0.45 / 0.15 V | 0.75 / 0.60 V |

At 2.4 V and -30 mA the input cascode xcp1 is 0.13 V into triode, as before,
while the mirror under it keeps 0.08 V. The ratio there reads +1.56 % at
ss_cold and +3.02 % at ss_hot, against +1.57 % and +3.03 % before
(sampler_range, 10 % limit, `signoff sim signoff/current_sampler.toml sampler
--corner tt,ss_cold,ss_hot,ff_cold --samples 0 --at venv=0.8,2.4 --at
iout=0.03,-0.03 --schematic`).

Other figures of the new sizing:
- Quiescent current 6.84 mA at tt against 6.62 mA before (the whole circuit on
  schematics, quiescent bench, scratch copy of signoff/babtrack.toml). The
  NMOS half draws about 0.21 mA more, from its replica's idle current and the
  larger floor.
- output_impedance 1.394 ohm at ss_hot against its 1.4 ohm row (1.383 ohm
  before). The other linear_ac and stability rows moved by less than 0.5 MHz
  and 0.3 deg (`signoff sim signoff/babtrack.toml linear_ac stability`,
  extracted amplifier).
- Step rows (sampler_step at 0.8, 1.6 and 2.4 V and -30, 0 and +30 mA,
  schematic):

| Corner | Overshoot, old | Overshoot, new | Settling, old | Settling, new |
|---|---|---|---|---|
| tt | 26.4 % | 21.5 % | 14.6 ns | 16.7 ns |
| ss_cold | 25.8 % | 20.7 % | 16.4 ns | 18.1 ns |
| ss_hot | 23.2 % | 21.2 % | 19.2 ns | 21.2 ns |
| ff_cold | 29.2 % | 21.2 % | 11.3 ns | 13.6 ns |

The larger replica current raises the loops' gm near zero current and the
overshoot falls. Settling at ss_hot and 2.4 V grew from 7 to 9 ns to 19 to
20 ns at +-30 mA, where a slow tail of the NMOS half (xcp1 in triode) now dips
just past the 5 % band. The schematic has no wire loads, and the extracted
old sampler read up to 34.9 % of overshoot (ff_cold), so the drawn figures are
expected to be higher than these.

These schematic runs came before the sizing was drawn and before the copy
filters of doc/current_sampler.md, which damp the step figures above (10.2 %
worst on the drawn sampler). The drawn figures are in the first section. Not
run: 30 seeds of the old sizing at ff_cold.

## Before the redraw

The sections below keep the earlier sampler's figures, with the NMOS half at
1:25 and a 2:1 fold and its first layout.

### 300 seeds on Magic's flat extraction

`make mismatch` runs the sampler bench on the extracted sampler with 300 fixed
seeds at every corner, outside CI. Each corner was run with
`signoff sim signoff/current_sampler.toml sampler --corner CORNER --samples 300`
on the drawn sampler as it stands since commit 49aa5c5 (NMOS half at 1:25 with
a 2:1 fold): tt on commit 49aa5c5, and ss_cold, ss_hot and ff_cold on commit
c3cf2ce (the same sampler, amplifier and comparator). Those runs averaged the
currents from 3.5 to 4 us. The bench now averages from 1.5 to 2 us, where the
same currents are still to seven digits (three seeds at each current at ss_cold, hand runs of the
same decks), so the figures stand for the bench as it is. The 30-seed row at
tt gave the same band from both windows (3.2611 % at -30 mA, signoff sim of
the sampler bench on the tree after commit 0d8ba97).

Mean and sigma are those of the 300 samples; the band is mean +- 3 sigma.

| Corner | Current | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Extremes of the 300 | Limit |
|---|---|---|---|---|---|---|---|
| tt | +30 mA | -0.22 % | 0.78 % | -2.57 % | 2.13 % | -2.46 to 1.88 % | within 4 % |
| tt | -30 mA | 0.15 % | 0.92 % | -2.62 % | 2.92 % | -2.44 to 2.34 % | within 4 % |
| ss_cold | +30 mA | -0.28 % | 0.76 % | -2.56 % | 2.00 % | -2.41 to 1.79 % | within 4 % |
| ss_cold | -30 mA | 0.16 % | 0.91 % | -2.57 % | 2.90 % | -2.43 to 2.27 % | within 4 % |
| ss_hot | +30 mA | -0.26 % | 0.70 % | -2.38 % | 1.85 % | -2.30 to 1.57 % | within 4 % |
| ss_hot | -30 mA | 0.13 % | 0.77 % | -2.18 % | 2.44 % | -2.02 to 1.94 % | within 4 % |
| ff_cold | +30 mA | -0.19 % | 0.87 % | -2.79 % | 2.40 % | -2.65 to 2.16 % | within 4 % |
| ff_cold | -30 mA | 0.17 % | 1.09 % | **-3.11 %** | **3.46 %** | -2.88 to 2.77 % | within 4 % |

Every band is within the 4 % limit. The +-3 % aim is met at tt, ss_cold and
ss_hot, and missed at ff_cold on the -30 mA side (3.46 %), where the NMOS half
of the sampler carries the current and fast, cold devices widen its spread.
That aim was worked on three times (doc/design_failures.md, sampler ratio
error) and stays missed.

Each corner took 17 to 22 minutes on 5 of the 8 cores (600 runs). The 30-seed
row in CI runs at tt and draws a small sample of the same spread: its 3 sigma
figure has a spread of its own of about 13 %. It read 3.26 % at tt in the CI
runs of commits 49aa5c5 and 213d139, and a `signoff sim` of the same 30 seeds
at ff_cold read 3.91 % on commit 49aa5c5 (doc/design_failures.md), above the
300-seed band there and still inside the limit.

### With the fingers merged

The 300-seed table above is from Magic's flat extraction, where each finger of
a transistor was a device of its own and drew its own width and length error.
The kit draws those errors once per instance, so the flat extraction averaged
them over the fingers and read less spread than the schematic. Since 7d595b8
every configuration simulates the project's own extraction, whose transistors
draw once per schematic instance as the schematic does (extraction.md). The
30-seed row at tt then reads 3.87 % at -30 mA and -2.55 % at +30 mA (3 sigma
about the mean, clean-clone CI run of 7d595b8) against the 4 % limit, where the
flat extraction read -2.77 % at +30 mA in the run of 44097bd. The row is met
with 0.13 % to spare. `make mismatch` was not run on the merged netlist, so the
300-seed bands above are not those of the netlist that CI judges. The ff_cold
band on the -30 mA side, 3.46 % on the flat extraction, was run again on the
merged netlist with 120 seeds (the all-on run of the split below): mean
+0.19 %, sigma 1.32 %, band -3.77 / +4.15 %. So on the drawn sampler of commit
015d9db the ff_cold band at -30 mA passes the 4 % limit, which the row judges
at tt only. The schematic of the same sizing gives 3.59 % from 300 seeds there
(below), and the one-instance budget gives a sigma of 1.15 %, so the 120-seed
draw reads high, but the band is well above the 3.2 % aim either way.

