# Long records

These runs have no row in the sign-off table and stay outside CI because they take up to an hour each. Each has its own make target, and its figures are recorded here with the commit and the command that made them, failures too. Every figure below simulates the extracted delay line (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads. The line runs in its tuned state, each stage on the code whose core phase at 2 GHz lies nearest 90 degrees.

## IIP3 against input level

The `iip3_sweep` bench drives `rfin` from the 50 ohm source with two equal tones at 1.95 and 2.05 GHz and puts one tap at a time on code +63, the others at 0. It reads the fundamentals and the IM3 products (1.85 and 2.15 GHz) from the current into the 50 ohm load at `isum` over a 20 ns window after 5 ns. The intercept is taken from the weaker fundamental and the larger product. The levels are -20 to 0 dBm per tone in 5 dB steps.

| Corner | Commit | Command | Tuned codes | Time |
|---|---|---|---|---|
| `tt` | `ab9e8bb` | `make iip3-record` (`signoff sim signoff/veetapline.toml iip3_sweep --corner tt --samples 0 -j 1 --out build/iip3-tt`) | 6, 6, 6 | 58 min |
| `slow_hot` | `ab9e8bb` | `signoff sim signoff/veetapline.toml iip3_sweep --corner slow_hot --samples 0 -j 1 --out build/iip3-slow_hot` | 5, 5, 5 | 53 min |

Results at `tt`:

| Level per tone (dBm) | Tap 0 IIP3 (dBm) | Tap 1 IIP3 (dBm) | Tap 2 IIP3 (dBm) | Tap 3 IIP3 (dBm) | Tap 0 IM3 (µA) | Tap 1 IM3 (µA) | Tap 2 IM3 (µA) | Tap 3 IM3 (µA) |
|---|---|---|---|---|---|---|---|---|
| -20 | +11.82 | +11.55 | +12.94 | +12.90 | 0.0285 | 0.0295 | 0.0212 | 0.0208 |
| -15 | +11.82 | +11.65 | +12.78 | +12.48 | 0.159 | 0.161 | 0.123 | 0.129 |
| -10 | +11.76 | +11.67 | +12.74 | +12.38 | 0.895 | 0.892 | 0.694 | 0.734 |
| -5 | +11.64 | +11.65 | +12.65 | +12.31 | 4.95 | 4.85 | 3.87 | 4.08 |
| 0 | +11.31 | +11.43 | +11.98 | +11.79 | 26.0 | 25.3 | 22.8 | 23.2 |

The IM3 currents are peak amplitudes. At -10 dBm the sweep repeats the sign-off `iip3` bench at `tt` (+11.67 dBm worst, tap 1). Taps 0 and 1 hold their intercept within 0.2 dB from -20 to -5 dBm, where their products rise 2.94 to 3.00 dB per dB as a third-order product should. Taps 2 and 3 lose 0.3 and 0.6 dB over the same range, most of it between -20 and -15 dBm (3.06 and 3.17 dB per dB). Their products at -20 dBm lie 66 dB below the fundamental, and we have not checked how far the transient's numerical floor reaches there, so we do not read that first step as a circuit effect. From -5 to 0 dBm every intercept bends down, by 0.2 to 0.7 dB. At 0 dBm the fundamental at `isum` is 1.3 to 1.8 dB below its linear growth from -20 dBm, and the products of taps 0 and 1 grow only 2.9 dB per dB, which points at fifth-order terms. The worst tap stays between +11.31 and +11.67 dBm at every level, above the +10 dBm limit at `tt`.

Results at `slow_hot`:

| Level per tone (dBm) | Tap 0 IIP3 (dBm) | Tap 1 IIP3 (dBm) | Tap 2 IIP3 (dBm) | Tap 3 IIP3 (dBm) | Tap 0 IM3 (µA) | Tap 1 IM3 (µA) | Tap 2 IM3 (µA) | Tap 3 IM3 (µA) |
|---|---|---|---|---|---|---|---|---|
| -20 | +8.74 | +10.04 | +11.54 | +11.55 | 0.0493 | 0.0349 | 0.0241 | 0.0230 |
| -15 | +8.76 | +10.06 | +11.47 | +11.41 | 0.274 | 0.194 | 0.137 | 0.133 |
| -10 | +8.80 | +10.08 | +11.47 | +11.38 | 1.49 | 1.07 | 0.760 | 0.744 |
| -5 | +8.98 | +10.07 | +11.34 | +11.24 | 7.40 | 5.70 | 4.23 | 4.17 |
| 0 | +9.33 | +9.65 | +10.31 | +10.21 | 30.7 | 29.4 | 25.8 | 25.6 |

At -10 dBm the sweep again repeats the sign-off figure (+8.80 dBm, tap 0). Every tap holds its intercept within 0.2 dB from -20 to -10 dBm, so the row's figure at -10 dBm is the small-signal intercept, and tap 0 reads 0.06 dB lower at -20 dBm. Above -10 dBm tap 0's intercept rises, to +9.33 dBm at 0 dBm, while its products grow only 2.8 and 2.5 dB per dB and its fundamental falls 2.9 dB below linear growth. This is compression, in which a fifth-order term works against the third, and not a gain in linearity. Taps 2 and 3 fall by 1.0 dB from -5 to 0 dBm, about twice as far as at `tt`. Their first step (3.02 and 3.05 dB per dB) is close to 3 here, unlike at `tt`.

The corners `slow_cold` and `fast_cold` were not run for this record.

## Noise against tap code

The `noise_codes` bench runs `.noise` of the whole canceller at 2 GHz with the load at `isum` noiseless, so the figure is the canceller's own noise current into `isum`. Every tap is set to the same positive code, and then each tap alone to +63 with the others at 0. The plot is `doc/plots/noise.png` (`make plots` draws it when this run exists).

| Corner | Commit | Command | Tuned codes | Time |
|---|---|---|---|---|
| `tt` | `d9851a9` | `make curves` (`signoff sim signoff/veetapline.toml noise_codes --corner tt --samples 0 -j 1 --out build/curves`) | 6, 6, 6 | 3 min |

| Every tap on code | 0 | 8 | 16 | 24 | 32 | 40 | 48 | 56 | 63 |
|---|---|---|---|---|---|---|---|---|---|
| Noise at `isum` (pA/√Hz) | 0.16 | 12.36 | 19.99 | 27.10 | 34.06 | 40.69 | 47.13 | 53.16 | 57.97 |

| One tap alone at +63 | Tap 0 | Tap 1 | Tap 2 | Tap 3 |
|---|---|---|---|---|
| Noise at `isum` (pA/√Hz) | 9.78 | 17.32 | 29.82 | 49.72 |

After the first step the noise rises by 6.0 to 7.6 pA/√Hz for every 8 codes, a little less at the higher codes, and every tap on code 32 (34.1 pA/√Hz) is the last state of the sweep under the 35 pA/√Hz limit. Tap 3 alone carries most of the full-scale figure, because its signal has passed all three stages and it has the largest scale (2.65). The four lone figures add in power to 61.3 pA/√Hz, above the 58.0 pA/√Hz with every tap on, so the noise that the taps carry from the line is partly correlated. With every tap on +63 the state is the all-positive pattern of the sign-off `noise` bench. The other three corners were not run.

## Cancellation over the band

Recorded on the model, which another designer adds.

## Cancellation against leakage strength

Recorded on the model, which another designer adds.
