# Output ripple terms

The output ripple at a steady envelope has two parts. The triangular coil
ripple flows through the amplifier's closed-loop output impedance, which is
inductive below its unity-gain frequency, and gives a square wave of about
VDD L_eq/L. Each sw edge also steps the current of the inductor's parallel
resistance by VDD/Rp (about 3 mA), and the output sees that step through the
amplifier's high-frequency output impedance until the loop answers, which
gives a short spike at each edge.

The ripple bench prints both. `ripple_square_mv` is the step in the mean of
out between the sw-high and sw-low parts of a period, and `ripple_spike_mv`
is the peak-to-peak ripple less that step. The estimate in the table takes
L_eq from the imaginary part of Zout at 10 MHz in a scratch copy of the
linear_ac deck.

| Corner | First cut: pp / square / spike / estimate | Set by | Now: pp / square / spike / estimate | Set by |
|---|---|---|---|---|
| tt | 49.6 / 17.6 / 32.1 / 22.3 mV | spike | 40.8 / 18.2 / 22.7 / 22.5 mV | spike, slightly |
| ss_cold | 46.3 / 19.2 / 27.1 / 19.2 mV | spike | 40.5 / 19.8 / 20.7 / 19.4 mV | both equally |
| ss_hot | 42.9 / 21.0 / 21.9 / 28.6 mV | both equally | 39.8 / 21.5 / 18.3 / 29.1 mV | square |
| ff_cold | 55.6 / 14.4 / 41.2 / 18.0 mV | spike | 41.1 / 14.7 / 26.4 / 18.2 mV | spike |

All figures are at 1.6 V on the schematic. The first-cut columns come from
ripple runs of the cells of commit 50149ce with the new measure, and the
other columns from `signoff sim signoff/babtrack.toml ripple` at each corner
on the working tree that became commit 817b3cc (drawn comparator's schematic,
first-cut sampler schematic).

The spike set the ripple at tt and ff_cold, where the edges are fastest and
the amplifier's output impedance above its unity-gain frequency is highest
against the step. The output snubber that was added for light-load stability
(20 ohm and 205 pF from out to gnd) shunts that impedance and cut the spike by
about a third. It left the square part and the sw edge rates unchanged, so
the falling-edge dead time and the switching frequency at ss_hot kept their
gains.
