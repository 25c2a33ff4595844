# IIP3 bench: fit, window and time step

The `iip3` bench drives `rfin` with two -10 dBm tones at 1.95 and 2.05 GHz, sets one tap at a time to +63, and runs a transient of the whole canceller (`.tran 4p 25n 0 4p`, extracted line, schematic taps, splitter and bias generator). It fits the tones and their products to `i(vsense)` over 5 to 25 ns with `measure.tones`, which carries a cubic drift polynomial beside them. The 20 ns window puts every tone and product on an orthogonal 50 MHz grid. Its 16 transients (four taps at four corners) cost about 75 CPU-minutes of the sign-off run, so we looked for a shorter settle or window and a larger time step. No shorter window holds the figures, and the bench keeps it. With gear the step could not grow either, but the trapezoidal rule at 8 ps holds every tap to its printed digits at half the cost, and the bench now runs so. The fit, too, was missing a product that is larger than the ones it measures, and it now carries it.

## What the fit must carry

We refitted the waveforms of the sign-off run of `4036738` (4 ps, all four corners) with the frequencies and drift orders below and compared against the new fit over the full window (fundamentals, both third-order products, the beat at 100 MHz, the three second-order products near 4 GHz, cubic drift).

| Fit against the new one, 5 to 25 ns | Largest change over 16 taps (dB) | Taps printed differently |
|---|---|---|
| tones and third-order products only (the fit of `33fd7f1`) | -0.212 (tap 3, `slow_hot`) | 14 |
| without the beat at 100 MHz | -0.198 | 13 |
| without the products near 4 GHz | +0.0005 | 0 |
| with the fifth-order products at 1.75 and 2.25 GHz | 0.0000 | 0 |
| with the fourth-order beat at 200 MHz | +0.0012 | 1 |
| with the third harmonics and products near 6 GHz | 0.0000 | 0 |
| drift order 0 instead of 3 | -0.103 | 14 |
| drift order 1, 2, 4 or 5 instead of 3 | at most 0.0018 | 0 to 3 |

The beat at 100 MHz is 0.6 to 9 µA at `isum`, up to 13 times the third-order products (0.5 to 1.5 µA). Without its own term the drift polynomial takes up part of it and hands the rest to the products, which read taps 2 and 3 0.02 to 0.21 dB low and taps 0 and 1 within 0.04 dB either way. The products near 4 GHz are 0.7 to 10 µA. They are orthogonal to the products over 20 ns and change nothing there, but in shorter windows they move the figure by up to 1.2 dB, so the fit carries them too. A new function, `measure.two_tone_levels`, holds this set, and `two_tone` calls it. Its tests plant a 4.6 µA beat beside 0.7 µA products and check that the products come back within 0.1 %, while the old set reads one of them 6 % low.

The taps printed differently in the table show how close some figures sit to a rounding edge. Tap 0 reads 11.7743 dBm at `tt` and 9.1845 dBm at `slow_cold`, under 0.001 dB below the next printed digit.

## Window

We refitted the 25 ns waveforms with the new set over windows of 10 to 20 ns starting from 1 to 15 ns (in 0.5 ns steps), without the check in `measure.tones` that refuses a window shorter than two periods of its lowest frequency (20 ns once the beat is carried). The table gives the best start for each length.

| Window | Best start | Largest change, `tt` and `slow_cold` (dB) | Largest change, four corners (dB) | Taps printed differently, `tt` and `slow_cold` / four corners |
|---|---|---|---|---|
| 10 ns | 6.0 ns | 0.0046 | 0.0069 | 3 / 5 |
| 12 ns | 4.0 ns | 0.0127 | 0.0152 | 7 / 11 |
| 15 ns | 2.5 ns | 0.0102 | 0.0178 | 4 / 12 |
| 18 ns | 6.0 ns | 0.0038 | 0.0046 | 3 / 3 |
| 19 ns | 5.0 ns | 0.0027 | 0.0052 | 3 / 3 |
| 19.5 ns | 5.0 ns | 0.0014 | 0.0020 | 0 / 0 |
| 20 ns | 5.0 ns | 0 | 0 | 0 / 0 |

No window shorter than 19.5 ns holds every tap to its printed digits at `tt` and `slow_cold`, for any start. A start at 1 ns misses by 0.37 dB or more. From 2 ns on, 10 ns windows taken along the run read from 0.06 dB below to 0.11 dB above the full-window figure (0.04 to 0.14 dB apart for one tap) and do not settle by 25 ns. The 20 ns fit finds 5 to 33 nA at 1.9, 2.0 and 2.1 GHz at `tt` and `slow_cold`, where no product of the two tones lies, and the fitted drift still moves by 0.1 to 3.4 µA over the window at the four corners. We read both as the bias lines still settling under the tones and modulating the fundamentals, but have not run a longer transient to confirm it. The sidebands sit 50 MHz from the products and are orthogonal to them only on the full 50 MHz grid. The 19.5 ns window would save 2 % and needs a fit without the two-period check, so we did not take it.

## Time step

Tap 1 at `tt` (the deck of the sign-off run, rerun by hand with ngspice and the same start-up file) read 11.6663 dBm at 4 ps, 11.6652 dBm at 8 ps and 11.6646 dBm at 12 ps. The 4 ps rerun gave the sign-off run's waveform to the last digit. 8 ps was within 0.1 dB, so we ran the bench at 8 ps at `tt` and `slow_cold`. Every tap stayed within 0.008 dB of its 4 ps figure, but four printed figures changed, among them the row's figure at `slow_cold` (9.18 to 9.19 dBm), so the step went back to 4 ps. 12 ps already changes tap 1's printed figure at `tt`.

Gear damps a tone a little at every step, and its error grows with the square of the step. The cancellation bench found that the trapezoidal rule, which does not damp, misses by about a quarter of gear's error at the same step (note "Cancellation: tone transients against the AC prediction"). We reran the bench's own decks by hand with `.options method=trap` at 8 and 12 ps, every tap at `tt` and `slow_cold`, and fitted them as the bench does:

| Corner | Tap | Gear, 4 ps | Trapezoidal, 8 ps | Trapezoidal, 12 ps |
|---|---|---|---|---|
| `tt` | 0 | 11.7743 | 11.7736 | 11.7740 |
| `tt` | 1 | 11.6663 | 11.6656 | 11.6640 |
| `tt` | 2 | 12.7935 | 12.7926 | 12.7936 |
| `tt` | 3 | 12.4315 | 12.4309 | 12.4301 |
| `slow_cold` | 0 | 9.1845 | 9.1838 | 9.1842 |
| `slow_cold` | 1 | 9.7096 | 9.7089 | 9.7077 |
| `slow_cold` | 2 | 11.1147 | 11.1138 | 11.1154 |
| `slow_cold` | 3 | 10.8784 | 10.8779 | 10.8774 |

At 8 ps every tap lies within 0.001 dB of gear at 4 ps and prints the same, and the row's figure reads 11.67 and 9.18 dBm as before. The gear runs at 4 and 8 ps put the converged value of tap 0 at `slow_cold` near 9.1834 dBm, and the trapezoidal rule at 8 ps lies 0.0004 dB from it. At 12 ps tap 1 at `tt` prints 11.66. The bench now runs the trapezoidal rule at 8 ps (175 to 179 CPU-seconds a transient by hand, against 341 s for gear at 4 ps on the same machine, load about 2).

## Figures

IIP3 per tap in dBm. Extracted delay line, schematic taps, splitter and bias generator. The first three columns come from the waveforms of the sign-off run of `4036738`, the last two from `signoff sim signoff/veetapline.toml iip3 --corner CORNER --samples 0 -j 1` on this branch. The 4 ps runs gave the sign-off run's waveforms to the last digit for every tap at both corners.

| Corner | Tap | As printed by `4036738` (whole-period correlation) | Fit of `33fd7f1` | New fit | New run, 4 ps (`25acb6f`) | Run at 8 ps, not kept (`6a16e7a`) |
|---|---|---|---|---|---|---|
| `tt` | 0 | 11.76 | 11.76 | 11.77 | 11.77 | 11.78 |
| `tt` | 1 | 11.67 | 11.67 | 11.67 | 11.67 | 11.67 |
| `tt` | 2 | 12.74 | 12.73 | 12.79 | 12.79 | 12.80 |
| `tt` | 3 | 12.38 | 12.29 | 12.43 | 12.43 | 12.43 |
| `slow_cold` | 0 | 9.20 | 9.18 | 9.18 | 9.18 | 9.19 |
| `slow_cold` | 1 | 9.72 | 9.74 | 9.71 | 9.71 | 9.71 |
| `slow_cold` | 2 | 11.04 | 11.01 | 11.11 | 11.11 | 11.12 |
| `slow_cold` | 3 | 10.79 | 10.68 | 10.88 | 10.88 | 10.88 |
| `slow_hot` | 0 | 8.80 | 8.77 | 8.78 | | |
| `slow_hot` | 1 | 10.08 | 10.09 | 10.06 | | |
| `slow_hot` | 2 | 11.47 | 11.44 | 11.58 | | |
| `slow_hot` | 3 | 11.38 | 11.26 | 11.47 | | |
| `fast_cold` | 0 | 14.47 | 14.50 | 14.47 | | |
| `fast_cold` | 1 | 13.03 | 13.05 | 13.06 | | |
| `fast_cold` | 2 | 13.37 | 13.36 | 13.38 | | |
| `fast_cold` | 3 | 13.18 | 13.08 | 13.13 | | |

The row's figure (worst tap) with the new fit is +11.67 dBm at `tt`, +9.18 at `slow_cold`, +8.78 at `slow_hot` and +13.06 at `fast_cold`, against +11.67, +9.18, +8.77 and +13.05 with the fit of `33fd7f1` on the same waveforms.

## CPU time

| Run | Step | CPU |
|---|---|---|
| tap 1 at `tt`, by hand | 4 ps | 342 s |
| tap 1 at `tt`, by hand | 8 ps | 172 s |
| tap 1 at `tt`, by hand | 12 ps | 121 s |
| bench at `tt` (tune sweep, operating point, four transients) | 4 ps | 1459 s |
| bench at `slow_cold` | 4 ps | 1476 s |
| bench at `tt` | 8 ps | 762 s |
| bench at `slow_cold` | 8 ps | 691 s |

The machine carried other runs at the time (load average 5 to 18 on 8 cores). Of these, only the trapezoidal rule at 8 ps was kept, at about 176 CPU-seconds a transient (rerun of the bench's decks by hand, load about 2).
