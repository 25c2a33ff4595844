# Start-up bench: CPU time

The `startup` bench holds the specification's start-up row and the project's `signal_margin` row at every corner. After the tune sweep it ran an operating point of the tuned canceller, two supply ramps (`.tran 10n 10u uic`, iref on time and 1 µs late) and two margin transients (`.tran 4p 13n`, two -10 dBm tones and one 0 dBm tone). At `tt` it took 464 s of CPU and at `slow_cold` 558 s, as the bench printed them (`signoff sim signoff/veetapline.toml startup --corner tt --samples 0 -j 1`, and the same at `slow_cold`, commit 33fd7f1).

## Where the time went

We ran the bench's own `tt` decks again by hand with `rusage all`, two at a time, on the same 8-core machine with other work beside them.

| Run | CPU (s) | Timepoints | Newton iterations |
|---|---|---|---|
| Operating point at code zero (node sets for later runs) | 13.2 | | 678 |
| Tune sweep, 16 states | 14.7 | | 79 |
| Operating point, tuned codes, no node sets | 9.8 | | 377 |
| Ramp, iref on time | 47.2 | 1073 | 2505 |
| Ramp, iref late | 48.5 | 1074 | 2602 |
| Two -10 dBm tones, 13 ns | 169.6 | 3258 | 9715 |
| One 0 dBm tone, 13 ns | 166.8 | 3258 | 9771 |

The margin runs took 72 % of the bench. Nearly every step of the transients was at our own ceiling, 10 ns on the ramps and 4 ps on the margins. The margin runs never rejected a step, so ngspice's truncation error control would have taken larger ones. Both operating points went through dynamic gmin stepping.

## What changed

- The ramps take steps up to 50 ns and save only the twelve watched nodes and the supply current.
- The two-tone run stops at 11 ns. The tones start in phase and beat at 100 MHz, so their envelope peaks again at 10 ns, and the least margin of every corner lies at 10.01 to 10.02 ns.
- The one-tone run stops at 6 ns. Its least margin (stage 1's `MSP`) rises after the 3 ns settling time, by 0.05 to 0.07 mV/ns at `tt` and `slow_cold`, so it lies at 3.26 to 3.27 ns at every corner.
- Both margin runs take the trapezoidal rule with steps up to 12 ps (first gear at 6 ps, below) and keep the window start at 3 ns.
- The separate operating point is gone. The ramps are now held against the first point of the two-tone run, which is the same circuit at rest solved with the code-zero node sets that every other bench uses. The ramps still start from zero, which is what shows a wrong stable state.
- The four transients run as one batch on the bench's two workers, the margin runs first.

The window times come from the 4 ps waveforms of the whole sign-off run of commit 4036738, whose start-up bench is the same as that of 33fd7f1. At every corner the least margin over 3 to 11 ns (two tones) and over 3 to 6 ns (one tone) equals the figure over 3 to 13 ns, in value and device.

## Step choice at tt

The `tt` decks of the run before were run again with only the step ceiling or stop time changed.

| Ramp step ceiling | Timepoints (on time, late) | `error_pct` | `supply_ma` | End voltages against 10 ns |
|---|---|---|---|---|
| 10 ns (before) | 1073, 1074 | 0.00075 | 29.4665 | |
| 20 ns | 609, 624 | 0.00075 | 29.4665 | the same to six digits |
| 50 ns | 367, 387 | 0.00075 | 29.4665 | the same to six digits |
| 100 ns | 294, 317 | 0.00068 | 29.4665 | `vbg` 1 µV higher in both ramps |
| 500 ns | 250, 272 | 0 | 29.4666 | every node on its operating point |

At `tt` the error figure is a residue of 9 µV on `vbg` in the late ramp, and steps of 100 ns and more change it, so the ceiling stays at 50 ns.

| Margin run | Step ceiling | Timepoints | `two_tone_margin_v` | `full_power_margin_v` |
|---|---|---|---|---|
| 13 ns (before) | 4 ps | 3258 | 0.001195 | -0.030651 |
| two tones, 11 ns | 16 ps | 699 | 0.001544 | |
| two tones, 11 ns | 8 ps | 1384 | 0.001246 | |
| two tones, 11 ns | 6 ps | 1842 | 0.001211 | |
| one tone, 6 ns | 8 ps | 760 | | -0.030530 |
| one tone, 6 ns | 6 ps | 1009 | | -0.030612 |

The change comes from the waveform itself and not from sampling its minimum, because the two-tone waveform at 4 ps, taken at 8 ps points, loses under 0.01 mV on `MSP`. At 8 ps the one-tone figure moves by 0.12 mV, to 0.03 mV from the rounding of its third decimal, so both runs first took 6 ps with gear.

Gear damps a tone a little at every step, and the trapezoidal rule does not (the IIP3 and cancellation benches found the same). The margin decks of gear at 6 ps were then run again by hand at `tt` and `slow_cold` with `.options method=trap` (least margin over every signal device after 3 ns, mV):

| Corner | Run | Gear, 6 ps | Trapezoidal, 8 ps | Trapezoidal, 12 ps |
|---|---|---|---|---|
| `tt` | two tones | 1.2115 | 1.1827 | 1.3257 |
| `tt` | one tone | -30.6119 | -30.6222 | -30.5912 |
| `slow_cold` | two tones | -18.2256 | -18.2091 | -18.2431 |
| `slow_cold` | one tone | -51.5635 | -51.6380 | -51.5427 |

At 12 ps every figure keeps its printed digits (0.001, -0.031, -0.018 and -0.052 V), so both runs take the trapezoidal rule at 12 ps. The two-tone run then cost 59 and 56 CPU-seconds against about 105 s, and the one-tone run 34 and 33 s against about 62 s (load about 2).

## Figures

The runs are `signoff sim signoff/veetapline.toml startup --corner CORNER --samples 0 -j 1`, at commit 33fd7f1 before and c38bea2 after. Like every canceller bench, they simulate the extracted delay line with the input splitter, taps and bias generator as schematics. The before figures equal those of the whole sign-off run of 4036738 at both corners.

| Corner | Figure | Before | After |
|---|---|---|---|
| tt | `error_pct` | 0.00075 | 0.00075 |
| tt | `supply_ma` | 29.4665 | 29.4665 |
| tt | `two_tone_margin_v` | 0.00119 | 0.00121 |
| tt | `full_power_margin_v` | -0.03065 | -0.03061 |
| slow_cold | `error_pct` | 0.0042 | 0.0042 |
| slow_cold | `supply_ma` | 23.8521 | 23.8521 |
| slow_cold | `two_tone_margin_v` | -0.01827 | -0.01823 |
| slow_cold | `full_power_margin_v` | -0.05163 | -0.05156 |

Every figure is unchanged at its printed digits (two significant digits for the error, three decimals in volts for the margins), and the least device is still stage 1's `MSP` in every case. The `slow_cold` one-tone figure now lies 0.06 mV from the rounding of its third decimal. The new operating point equals the old one to the six printed digits at `slow_cold`, and at `tt` only `vcm` differs, by 1 µV, which is not the node that sets the error.

## CPU time

| Corner | Before, CPU | After, CPU | Before, wall | After, wall |
|---|---|---|---|---|
| tt | 464 s | 273 s | 282 s | 195 s |
| slow_cold | 558 s | 243 s | 449 s | 148 s |

These are the bench's own figures, with a load of 10 to 15 on the 8 cores from other runs, so they vary by some tens of seconds. Counted in Newton iterations the `tt` bench fell from 25727 to 11535, with the unchanged operating point at code zero and tune sweep in both. The `tt` decks of the run after, timed by hand as above, took 23.0 and 27.1 s (ramps), 93.1 s (two tones) and 62.9 s (one tone), 234 s with the unchanged operating point and tune sweep.

`slow_hot` and `fast_cold` were not run after the change; their windows were checked only on the waveforms of the run before. No whole sign-off run and no CI run was made with it.
