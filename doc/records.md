# Long records

These runs have no row in the sign-off table and stay outside CI because they take up to an hour each. Each has its own make target, and its figures are recorded here with the commit and the command that made them, failures too. The IIP3 and noise records simulate the transistors: the extracted delay line (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads. The two cancellation records run on the Verilog-A model, with its parameters from block runs of the same corner. The line runs in its tuned state, each stage on the code whose core phase at the centre frequency lies nearest 90 degrees.

## IIP3 against input level

The `iip3_sweep` bench drives `rfin` from the 50 ohm source with two equal tones at 1.95 and 2.05 GHz and puts one tap at a time on code +63, the others at 0. It reads the fundamentals and the IM3 products (1.85 and 2.15 GHz) from the current into the 50 ohm load at `isum` over a 20 ns window after 5 ns. The intercept is taken from the weaker fundamental and the larger product. The levels are -20 to 0 dBm per tone in 5 dB steps. These records were made at `ab9e8bb` with gear at 4 ps and a fit of the tones and the third-order products alone. The bench now fits the second-order products too and runs the trapezoidal rule at 8 ps, which moves single taps at -10 dBm by up to 0.2 dB (note "IIP3 bench: fit, window and time step"); the sweep has not run again since.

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
| Model, same states (pA/√Hz) | 0.14 | 11.67 | 18.43 | 24.65 | 30.73 | 36.60 | 42.44 | 48.16 | 52.99 |

| One tap alone at +63 | Tap 0 | Tap 1 | Tap 2 | Tap 3 |
|---|---|---|---|---|
| Noise at `isum` (pA/√Hz) | 9.78 | 17.32 | 29.82 | 49.72 |
| Model, same states (pA/√Hz) | 9.19 | 15.67 | 26.57 | 44.43 |

After the first step the noise rises by 6.0 to 7.6 pA/√Hz for every 8 codes, a little less at the higher codes, and every tap on code 32 (34.1 pA/√Hz) is the last state of the sweep under the 35 pA/√Hz limit. Tap 3 alone carries most of the full-scale figure, because its signal has passed all three stages and it has the largest scale (2.65). The four lone figures add in power to 61.3 pA/√Hz, above the 58.0 pA/√Hz with every tap on, so the noise that the taps carry from the line is partly correlated. With every tap on +63 the state is the all-positive pattern of the sign-off `noise` bench. The model's rows come from the agree bench at `tt` (commit `9593484`, `signoff sim signoff/veetapline.toml agree --corner tt`), which runs the model in the same states. It reads 5 to 11 % low, the most on tap 3, which carries the most of the line's noise (see the datasheet, Results on the model). The other three corners were not run.

## Cancellation over the band

The `band_record` bench fits the model's sections over the whole band (11 points from 1.7 to 2.2 GHz, in place of the 1.9 to 2.1 GHz that the sign-off benches use), then, at each centre frequency, sets every stage to its own tuned code for that centre and fits the tap codes on the model by the integer search over 41 points across centre +-20 MHz, with the bench leakage (0.8 mS at 120 ps and 0.4 mS at 200 ps). The figure is the worst of the 41 points. Model, no mismatch, parameters from block runs of the same corner (line extracted, other cells schematic); `make records` (`signoff sim signoff/veetapline.toml band_record strength_record --corner tt,slow_hot --samples 0 -j 2 --out build/records`) at commit `94b06e4`, both corners together in 5 minutes.

| Centre (GHz) | `tt` tuned codes | `tt` tap codes | `tt` worst (dB) | `slow_hot` tuned codes | `slow_hot` tap codes | `slow_hot` worst (dB) |
|---|---|---|---|---|---|---|
| 1.75 | 8, 8, 8 | -20, 45, 12, 12 | 42.6 | 6, 6, 6 | -33, 55, 15, 16 | 41.4 |
| 1.80 | 8, 7, 8 | -20, 44, 13, 10 | 43.4 | 6, 6, 6 | -32, 58, 14, 19 | 40.6 |
| 1.85 | 7, 7, 7 | -15, 43, 16, 9 | 42.7 | 6, 6, 6 | -33, 62, 12, 23 | 42.1 |
| 1.90 | 7, 7, 7 | -16, 46, 14, 11 | 39.8 | 5, 5, 5 | -30, 60, 15, 20 | 40.9 |
| 1.95 | 7, 7, 7 | -16, 46, 14, 11 | 40.9 | 5, 5, 5 | -30, 60, 15, 20 | 42.3 |
| 2.00 | 6, 6, 6 | -12, 44, 17, 8 | 47.7 | 5, 5, 5 | -32, 63, 13, 19 | 41.0 |
| 2.05 | 6, 6, 6 | -12, 44, 17, 8 | 46.9 | 4, 4, 4 | -26, 62, 17, 18 | 40.9 |
| 2.10 | 6, 6, 6 | -13, 45, 16, 9 | 46.5 | 4, 4, 4 | -21, 41, 29, -1 | 39.7 |
| 2.15 | 5, 5, 5 | -12, 47, 15, 8 | 50.6 | 4, 4, 4 | -21, 41, 30, -1 | 39.2 |

The model cancels at least 39.8 dB at `tt` and 39.2 dB at `slow_hot` at every centre, above the 25 dB of the model row. The tuned codes follow the rule of 90 degrees of core phase at each centre, from 8 down to 5 at `tt` and from 6 down to 4 at `slow_hot`, and the tap codes refit the leakage at each centre. At `slow_hot` tap 1 sits at 58 to 63 from 1.8 to 2.05 GHz, at the top of its range, and above 2.05 GHz the fit moves to a different tap pattern. The transistors were not run over the band, so these figures rest on the model's agreement, which was checked at 2 GHz only.

## Cancellation against leakage strength

The `strength_record` bench scales both bench leakage paths together and fits the tap codes on the model at 2 GHz (41 points over 1.98 to 2.02 GHz), with the model's sections fitted over 1.9 to 2.1 GHz as in the sign-off benches. Same run as above.

| Leakage scale | `tt` worst (dB) | `tt` tap codes | `slow_hot` worst (dB) | `slow_hot` tap codes |
|---|---|---|---|---|
| 0.25 | 51.2 | -4, 10, 4, 1 | 40.8 | -11, 17, 0, 6 |
| 0.5 | 42.9 | -5, 22, 10, 5 | 43.3 | -16, 32, 5, 11 |
| 1 | 46.3 | -12, 44, 17, 8 | 40.7 | -32, 63, 13, 19 |
| 1.5 | 38.2 | -16, 56, 29, 2 | 38.0 | -38, 61, 41, 0 |
| 2 | 36.2 | 0, 63, 63, -2 | 17.8 | -51, 63, 57, -2 |
| 3 | 10.1 | -35, 63, 59, -2 | 9.4 | -63, 63, 63, -2 |
| 4 | 7.2 | -47, 63, 63, -2 | 6.1 | -63, 63, 63, -2 |

Below the taps' range the figure wanders between 38 and 51 dB with the quantisation of the codes and does not fall with weaker leakage, because the codes shrink with it. The range ends between 2 and 3 times the bench leakage at `tt` (1.6 mS at 120 ps and 0.8 mS at 200 ps) and between 1.5 and 2 times at `slow_hot`, where tap 1 already sits at 63 with the bench leakage itself. This is the tap full scale that the specification's 2 mS row asks for and that the taps miss (`signoff/pending`).
