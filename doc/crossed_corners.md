# Crossed corners

The locked corners move process, supply, temperature and passives together.
The specification's ranges also allow crossings of them, and at two of these
the bias current, and with it the comparator's hysteresis, moves against the
devices' speed. We run each block's shortest bench once at four crossings,
outside CI, with `make crossed` (configuration corners/crossed.toml, which adds
these corners to signoff/babtrack.toml).

| Crossing | Process | Supply | Temperature | Passives | Why |
|---|---|---|---|---|---|
| ff_hot_low | ff | 3.0 V | 85 C | typical | fast devices with the least gain and headroom |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs | highest bias current on the slowest devices, lowest switching frequency |
| ff_cold_wcs | ff | 3.6 V | -20 C | wcs | lowest bias current on the fastest devices, highest switching frequency |
| ss_cold_high | ss | 3.6 V | -20 C | wcs | slow and cold at the highest supply |

The benches are startup, linear_ac, stability, sampler (30 seeds at
1.6 V, no mismatch at 0.8 and 2.4 V), sampler_step and ripple (0.8, 1.6 and
2.4 V).

## First run

`make crossed` in a clean clone of commit 6fb734a, which holds the first-cut
circuits (schematic, with estimated wire loads) before the changes for the
corner margins and the layout. Every figure below is from the schematic.

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | ss_cold_high | Limit |
|---|---|---|---|---|---|
| bias reference after start-up | 22.2 uA | 28.0 uA | 15.6 uA | 15.9 uA | |
| startup (1 us and 100 us ramps) | 0 us | 0 us | 0 us | 0 us | at most 10 us |
| bandwidth | **0.104 MHz** | 244 MHz | 395 MHz | 371 MHz | at least 10 MHz |
| output impedance at 10 MHz | 1.19 ohm | 1.22 ohm | 0.75 ohm | 0.82 ohm | at most 1.4 ohm |
| phase margin, worst level | 65.1 deg | 60.6 deg | 56.4 deg | 57.8 deg | at least 45 deg |
| sampler ratio, 3 sigma of 30 | -3.87 % | -3.34 % | **-4.64 %** | -3.93 % | within 4 % |
| sampler ratio at 0.8 and 2.4 V, worst | 2.62 % | 3.19 % | -0.74 % | -0.73 % | within 10 % |
| sampler step overshoot | 38.7 % | 38.5 % | 38.2 % | 39.9 % | at most 25 % (already listed) |
| sampler step settling | 18.0 ns | 18.9 ns | 12.8 ns | 15.5 ns | at most 25 ns |
| ripple at 0.8 / 1.6 / 2.4 V | 51.5 / 45.2 / 55.6 mV | 47.6 / 33.3 / 49.5 mV | 62.9 / **61.8** / 63.3 mV | 68.3 / 54.6 / 53.2 mV | at most 60 mV at 1.6 V |
| switching frequency, least and most | 6.9 to 13.2 MHz | 5.34 to 10.4 MHz | 15.1 to **21.4** MHz | 13.5 to 19.3 MHz | 5 to 20 MHz |
| switcher share at 1.6 V | 98.0 % | 97.2 % | 98.7 % | 98.6 % | at least 95 % |

Three crossings miss a row.

- **ff_cold_wcs, switching frequency 21.4 MHz and ripple 61.8 mV at 1.6 V.**
  The beta multiplier's current falls with both the wcs resistor and the
  higher mobility, so the reference drops to 15.6 uA and the hysteresis with
  it, while the fast devices shorten the loop delay. Both terms of
  dI = 2 I_H + t_d VDD/L are then at their smallest. The ripple grows with
  the switching frequency because more of each period is spent in the edge
  spike. The mend is a hysteresis reference that does not fall with the
  devices' speed, which changes the bias cell and the comparator together and
  is not made yet. The case is listed in signoff/pending.
- **ff_cold_wcs, sampler ratio -4.64 % at 3 sigma.** The same 30 seeds as at
  tt give a wider spread with fast devices at -30 mA. It is listed with the
  sampler's margin work.
- **ff_hot_low, bandwidth 0.104 MHz.** The .ac fixture feeds sw through 1 uF,
  which resonates with the 2.2 uH inductor near 107 kHz. With the least loop
  gain of all the crossings (fast, hot devices at 3.0 V) the dip there reaches
  3.08 dB, just past the 3 dB the measure looks for, and the measure reports
  the dip instead of the roll-off near 300 MHz. The case is listed.

## Second run, at the two missed cases

After the switching stage's sw sense, the amplifier's output snubber and the
drawn comparator (commit 817b3cc, extracted comparator, sampler still on its
first-cut schematic), the two cases that depend on those blocks were run
again with `signoff sim corners/crossed.toml BENCH --corner CORNER`.

| Figure | Crossing | First run | Second run | Limit |
|---|---|---|---|---|
| switching frequency at 1.6 V | ff_cold_wcs | 21.4 MHz | **22.5 MHz** | at most 20 MHz |
| ripple at 0.8 / 1.6 / 2.4 V | ff_cold_wcs | 62.9 / 61.8 / 63.3 mV | 44.0 / 45.2 / 46.9 mV | at most 60 mV at 1.6 V |
| bandwidth | ff_hot_low | 0.104 MHz | **0.104 MHz** | at least 10 MHz |

The snubber mended the ripple at ff_cold_wcs. The switching frequency rose,
because the shorter falling-edge dead time shortens the loop delay, and stays
listed. The bandwidth case is unchanged and stays listed. The sampler's ratio
error at ff_cold_wcs was not run again after its NMOS half moved to 1:25, so
its first-run figure stands in signoff/pending.

## Third run, on the final design

`make crossed` on commit dd0c175: the drawn sampler (NMOS half at 1:25 with a
2:1 fold) and comparator, both extracted, with the amplifier, switching stage
and bias cell on their schematics, and the benches as they are now (ripple
measured over five periods from 2 us, sampler from 2 to 2.5 us, step at 2 us
against the output pair's current). The sampler bench has since moved to 1.5
to 2 us and the step to 1.5 us, with the same figures at every corner of the
locked set, and the ripple bench to three
periods from 1.5 us, which gave the same figures to three digits or better in
hand runs of its deck at tt, ss_hot and ff_cold, so the table stands for it. The four crossings ran side by side with 3 cores each. The
ripple runs also held the 3.6 V case of ripple_ss_hot_high_supply at each
crossing, which the table leaves out where the crossing's supply is already
3.6 V.

| Figure | ff_hot_low | ss_hot_bcs | ff_cold_wcs | ss_cold_high | Limit |
|---|---|---|---|---|---|
| bias reference after start-up | 22.3 uA | 28.1 uA | 15.6 uA | 15.9 uA | at least 5 uA |
| startup (1 us and 100 us ramps) | 0 us | 0 us | 0 us | 0 us | at most 10 us |
| bandwidth | **0.104 MHz** | 114 MHz | 187 MHz | 167 MHz | at least 10 MHz |
| output impedance at 10 MHz | 1.22 ohm | 1.25 ohm | 0.76 ohm | 0.83 ohm | at most 1.4 ohm |
| phase margin, worst level | 65.4 deg | 60.7 deg | 67.4 deg | 67.7 deg | at least 45 deg |
| phase margin, 250 ohm or 20 pF alone, worst | 54.9 deg | 48.4 deg | 54.9 deg | 55.6 deg | at least 45 deg |
| phase margin, 20 pF alone at 30 mA (stretch) | 36.1 deg | 29.4 deg | 33.3 deg | 35.0 deg | at least 45 deg (stretch) |
| sampler ratio, 3 sigma of 30 | 3.25 % | 2.68 % | 3.91 % | 3.17 % | within 4 % |
| sampler ratio at 0.8 and 2.4 V, worst | 2.43 % | 2.93 % | -0.75 % | -0.73 % | within 10 % |
| sampler step overshoot | 30.1 % | 31.6 % | 33.6 % | 32.9 % | at most 25 % (listed) |
| sampler step settling | 17.9 ns | 18.2 ns | 14.2 ns | 16.5 ns | at most 25 ns |
| ripple at 0.8 / 1.6 / 2.4 V | 37.4 / 37.4 / 43.0 mV | 37.0 / 31.9 / 42.5 mV | 44.0 / 45.2 / 46.9 mV | 48.2 / 43.9 / 45.4 mV | at most 60 mV at 1.6 V |
| ripple at 1.6 V with a 3.6 V supply | 42.0 mV | 36.3 mV | (3.6 V already) | (3.6 V already) | at most 60 mV |
| switching frequency, least and most | 7.05 to 13.4 MHz | 5.45 to 12.6 MHz | 15.4 to **21.8** MHz | 13.8 to 19.6 MHz | 5 to 20 MHz |
| switcher share at 1.6 V | 98.4 % | 98.0 % | 98.8 % | 98.7 % | at least 95 % |
| sw below -0.4 V per period, worst | 3.08 ns | 4.31 ns | 1.64 ns | 2.40 ns | at most 5 ns |
| falling-edge dead time, worst | 0.70 ns | 1.15 ns | 0.26 ns | 0.42 ns | at most 2 ns |
| shoot-through, worst | 0.0002 mA | 0.000008 mA | 0.00005 mA | 0.000000007 mA | at most 1 mA |

Two crossings still miss a row, and both stay listed in signoff/pending:

- **ff_cold_wcs, switching frequency 21.8 MHz at 1.6 V** (22.5 MHz in the
  second run). The hysteresis still follows the bias current, 15.6 uA here
  against 20 uA at tt. ss_cold_high comes close to the same bar (19.6 MHz).
  The mend named above, a hysteresis reference that does not fall with the
  devices' speed, is not made.
- **ff_hot_low, bandwidth 0.104 MHz.** The .ac fixture's resonance, as in the
  first run. The measure stops at the first 3 dB crossing, so the roll-off
  above the dip was not read in this run. The case needs a fixture that holds
  sw at its average operating point without a resonance inside the band, and
  that fixture is not made.

The sampler's ratio error at ff_cold_wcs, listed after the first run at
-4.64 %, is now 3.91 % at 3 sigma of 30 seeds and within its limit; the 1:25
NMOS half mended it. Its step overshoot is measured against the output pair's
current since commit dd0c175 and stays listed with the locked corners' rows.
The ss_hot_bcs crossing comes within 0.45 MHz of the 5 MHz floor at 2.4 V.

## The .ac fixture mended

The fixture's capacitor on sw is now 1 F, so its resonance with the coil lies
near 107 Hz, below the 1 kHz start of every sweep. The linear_ac bench of
`make crossed`, run alone at ff_hot_low on commit 96976eb (`signoff sim
corners/crossed.toml linear_ac --corner ff_hot_low`, schematic amplifier), gave
a bandwidth of 164.0 MHz, an output impedance of 1.22 ohm at 10 MHz and 7.9 uA
of amplifier current, so crossed_ff_hot_low_bandwidth left signoff/pending.
The 10 kHz reference of the bandwidth measure no longer sits on the resonance's
skirt, so the bandwidth at tt reads 155.4 MHz against 145 MHz before (same
bench, schematic amplifier). The whole `make crossed` was not run again.

## Standby at the fast, hot crossing

`make crossed` now also holds ff_hot_high (ff devices, 85 C, 3.6 V, typical
passives), the worst case for leakage, and runs the standby bench at every
crossing. The standby current there was 0.31 uA with en low since power-up,
against the 10 uA of the standby_current row at the locked corners, and it
moved 0.26 % between its two readings 1 us apart (`signoff sim
corners/crossed.toml standby --corner ff_hot_high --at awake=0`, extracted
sampler and comparator, commit 25201de). Almost all of it is the PMOS switch's
leakage. The wake-up runs and the rest of `make crossed` were not run at the
new crossing.
