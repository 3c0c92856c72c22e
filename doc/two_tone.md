# Two-tone envelope spectrum

The two-tone test drives the modulator with an envelope of two equal tones
close together and reads the third-order products of the output at
2f1 - f2 and 2f2 - f1, next to the tones. It runs outside CI with
`make two-tone`, after `make layout`.

## Testbench

`benches/two_tone.sp` runs the whole circuit with the board, like the
tracking bench. The envelope source (envsrc) holds 1.6 V through the 1 us
supply ramp, which starts with uic, and adds two tones of 0.35 V peak at
0.9 and 1.1 MHz from 1.5 us, both from zero phase. It drives env through
50 ohm, so the envelope spans 0.9 to 2.3 V. The transient ends at 12.5 us,
and v(out) and v(envsrc) are written with wrdata. The bench is listed in
`signoff/babtrack.toml`, where no row uses it, so `signoff run` leaves it out.

## Spectrum

`scripts/spectrum.tcl` takes the record from 2.5 to 12.5 us, 1 us after the
tones start. The record holds exactly 9 and 11 periods of the tones, which
therefore fall on bins 9 and 11 at a bin spacing of 100 kHz, and a rectangular
window is used. The script fails when a tone lies off its bin by more than
1e-6 relative. The record is resampled by linear interpolation on 16384 points
(a step of 0.61 ns) and transformed with tcllib's math::fourier, which takes
its FFT path at a power of two.

| Figure | Definition |
|---|---|
| tone_low_dbv, tone_high_dbv | level of the 0.9 and 1.1 MHz tones, in dB against 1 V rms |
| im3_low_dbc | product at 2f1 - f2 (0.7 MHz), in dB against the mean power of the two tones |
| im3_high_dbc | product at 2f2 - f1 (1.3 MHz), on the same reference |
| im3_dbc | the higher of the two products |

The spectrum file lists every bin from 0 to 5 MHz in dBc on the same
reference. The envelope source is transformed in the same way, and its own
products show the floor of the resampling and the DFT.

## Results

The model runs the same tones in the model bench at every corner, over a
20 us record from 2.5 us (18 and 22 periods, 50 kHz bins), resampled on 32768
points, with the rectangular window. Its column comes from the model bench at
tt, run by `make plots` on commit b273f0c. The model's parameters come from
block runs of the same netlist as the transistors' run.

| Figure | Transistors | Model |
|---|---|---|
| Bin spacing | 100 kHz | 50 kHz |
| Window | rectangular | rectangular |
| Record | 2.5 to 12.5 us (9 and 11 periods) | 2.5 to 22.5 us (18 and 22 periods) |
| Tone at 0.9 MHz | -12.13 dBV | -12.13 dBV |
| Tone at 1.1 MHz | -12.13 dBV | -12.13 dBV |
| IM3 at 0.7 MHz | -86.60 dBc | -96.39 dBc |
| IM3 at 1.3 MHz | -88.51 dBc | -95.71 dBc |
| IM3, the higher | -86.60 dBc | -95.71 dBc |
| IM3 of the envelope source, the higher | -158.55 dBc | not taken |
| Largest spur from 0.1 to 5 MHz | -82.44 dBc at 2.0 MHz (f1 + f2) | -91.3 dBc at 2.0 MHz (f1 + f2) |

Both spectra are drawn in plot_two_tone.png. The model's products come from
its static transfer (a cubic fit to the amplifier's DC sweep) and its pole
pair, which are the only terms that bend a 0.35 V tone below the coil's slope
limits. They lie about 9 dB below the transistors' figures, which are the
floor of the transistor record (below), so the transistor run bounds the
products without measuring them. At the other corners the model's IM3 is
-86.1 dBc (ss_hot), -89.7 dBc (ss_cold) and -104.0 dBc (ff_cold), from the
model bench in the clean-clone CI run of c26a887 (tt there: -95.7 dBc, as
above).

The transistor column comes from `make two-tone` on commit 53b4535 with
uncommitted changes, none of them in the circuits, the layout scripts or the
files that the deck includes. It ran at tt. The amplifier, switching stage and
bias cell are schematic, and the sampler and comparator are their extracted
netlists (Magic, capacitance only). At 1.5 us the bias current was 19.93 uA
and the output was 10.69 mV from the envelope. The transient took 28 minutes
(1680 s) in one ngspice process with one thread, beside other simulations
(a load of about 4 on 8 cores), and wrote 113,751 time points.

## Floor of the measurement

Note that both IM3 figures lie at the floor of this measurement, not above
it. Every bin from 0.1 to 5 MHz other than the tones reads between -82.4 and
-91.8 dBc, and 38 of those 48 bins read between -85 and -88 dBc, whether a
product falls there or not. The floor is leakage through the rectangular
window, because a Hann window lowers it by 10 to 30 dB over most of the
range. The component that leaks is the switching ripple near 16 MHz, the one
large component that is not periodic in the record, because its frequency
follows the envelope. The transistors' IM3 is
therefore below about -86 dBc, and the figures above are upper bounds.

The Hann window was applied to the same record in a hand check, which is not
part of `make two-tone`. Away from DC and the tones, the bins then read -86 to
-119 dBc, and the products at 0.7 and 1.3 MHz read -97.8 and -98.5 dBc, a few
dB above their neighbours at 0.5, 0.6, 1.4 and 1.5 MHz (-102 to -119 dBc).
The second-order products stand out of the floor with either window. The one
at f1 + f2 (2.0 MHz) reads -82.4 dBc with the rectangular window and
-86.2 dBc with the Hann window, and the one at 2f1 (1.8 MHz) reads -83.2 and
-91.4 dBc.
