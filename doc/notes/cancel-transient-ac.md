# Cancellation: tone transients against the AC prediction

The `cancel` bench fits the tap codes on AC runs and then judges them with one transient per tone at -10 dBm. In the whole sign-off run of commit 4036738 the two disagreed at every corner, in both directions:

| Corner | AC at the codes, worst tone | Transient, worst tone | Transient tones, 1.98 to 2.02 GHz |
|---|---|---|---|
| `tt` | 45.1 dB | 37.7 dB | 37.7 to 38.6 |
| `slow_cold` | 59.1 dB | 38.0 dB | 38.0 to 38.4 |
| `slow_hot` | 41.2 dB | 33.6 dB | 43.5, 39.9, 37.3, 35.3, 33.6 |
| `fast_cold` | 46.6 dB | 51.8 dB | 53.1 to 51.8 |

We reran the tone decks of that run at its own codes (extracted line, schematic taps, splitter and bias generator) and changed one thing at a time: the codes held from the operating point instead of switched, the tone at -30 dBm, runs of 40 to 50 ns, the integration method and step, and the fit. These were copies of the decks edited by hand and are not kept. The AC figures are those the bench printed for the same codes.

## Findings

### The circuit at -10 dBm
With the codes held and the tone at -30 dBm (gear, 4 ps), the residual differs from the AC residual by 1.4 to 2.0 µS at every corner (-54 to -57 dB of the leakage), which is the integration error described below. Between -30 and -10 dBm the residual then moves by an error vector that is nearly the same everywhere. It lies between -90 and -95 degrees against `v(rfin)` and is 0.45 to 1.1 % of the leakage:

| Corner, tone | Large-signal vector against the leakage | Its angle | Angle of the AC residual |
|---|---|---|---|
| `tt`, 1.98 GHz | -43.8 dB | -94 deg | -123 deg |
| `slow_cold`, 1.98 GHz | -39.0 dB | -95 deg | +66 deg |
| `slow_hot`, 1.98 GHz | -39.7 dB | -90 deg | +71 deg |
| `slow_hot`, 2.02 GHz | -39.8 dB | -92 deg | -70 deg |
| `fast_cold`, 2.02 GHz | -46.9 dB | -90 deg | +100 deg |

At `tt` this is the gain compression that the IIP3 row implies: a tone 21.7 dB below an IIP3 of +11.67 dBm loses 0.7 % of its gain. The vector adds to the small-signal residual that the AC fit leaves, so the transient reads below AC where the two point the same way and above AC where they oppose. A transient above AC is therefore not by itself a sign of a bench fault.

### The code switch
The old run switched the codes from zero to the fitted values 3 periods before its window. In a 50 ns run at `tt` the residual after the switch read 7 % above that of the codes held from the operating point over the old window, and was still 4.2 % above it at 48 ns, falling by about 0.1 % per ns. The tap gates sit behind about 27 kohm and the coupling capacitors. Against the held codes the switch cost 0.6 dB at `tt`, 0.7 dB at `slow_cold`, 0.2 dB at `slow_hot` and 2.1 dB at `fast_cold`.

### The integration step
Gear at 4 ps puts the taps' capacitances about 0.08 % high in frequency at 2 GHz, while the leakage paths are ideal delays. At the fitted codes this leaves an error vector of -57 dB of the leakage (1.5 µS at `tt`), and it falls fourfold when the step halves. At -30 dBm it is the whole difference from AC:

| Run at -30 dBm, codes held | `tt`, 1.98 GHz | `fast_cold`, 2.02 GHz |
|---|---|---|
| AC | 45.05 dB | 48.90 dB |
| gear, 4 ps | 44.75 dB | 51.59 dB |
| gear, 2 ps | 45.00 dB | 49.67 dB |
| trapezoidal, 4 ps | 45.00 dB | 49.65 dB |
| trapezoidal, 2 ps | 45.00 dB | 49.15 dB |

The trapezoidal rule misses by a quarter of what gear does at the same step and takes the same CPU time. At -10 dBm gear at 2 ps and the trapezoidal rule at 4 ps agree (38.58 dB at `tt`, 57.71 dB at `fast_cold`), 0.25 and 3.9 dB above gear at 4 ps. `fast_cold` moves most because its residual is only 1.4 µS.

### The fit
The taps' second harmonic at `isum` is about half the residual (0.70 µA beside 1.28 µA at `tt`). The cubic drift terms of the least-squares fit are not orthogonal to it over a short window, so it leaked 0.05 dB into the 6-period fit and 0.18 dB into a 2-period one. With the second and third harmonics fitted beside the tone, windows of 2 to 6 periods agree within 0.01 dB at `tt` and `slow_cold`. The old whole-period correlation and the least-squares fit differed by at most 0.3 dB on the old waveforms.

### Settling after the tone starts
With the codes held, the tone itself shifts the bias of the taps, and the residual keeps drifting after the first few periods. From 2 to 40 ns it rose 1.2 % at `tt` (0.11 dB). By 35 ns it fell 0.35 % at `slow_cold` and 0.8 % at `slow_hot`, still moving. The bench reads the first few nanoseconds, so its figure carries up to about 0.1 dB of this.

## Gap and cause per corner

| Corner | AC | 4036738 | -30 dBm, codes held, gear 4 ps | Mended bench, same codes | Circuit | Bench |
|---|---|---|---|---|---|---|
| `tt` | 45.1 | 37.7 | 44.75 (45.00 trapezoidal) at 1.98 GHz | 38.6 | compression in phase with the AC residual | switch 0.6 dB, step 0.25 dB |
| `slow_cold` | 59.1 | 38.0 | 57.5 at 1.98 GHz | 39.2 | the largest compression (-39 dB) against an AC residual of only 0.5 µS | switch 0.7 dB |
| `slow_hot` | 41.2 | 33.6 | 44.0 and 39.5 at 1.98 and 2.02 GHz | 34.4 | the AC residual turns by 140 degrees across the band against a large-signal vector of fixed phase, so they cancel at 1.98 GHz and add at 2.02 GHz, which is the tilt | switch 0.2 dB |
| `fast_cold` | 46.6 | 51.8 | 51.6 (49.65 trapezoidal, 49.15 at 2 ps) at 2.02 GHz | 54.5 | the large-signal vector opposes the AC residual, so the figure lies above AC | the gear step read 2.7 dB above AC even at -30 dBm, the switch cost 2.1 dB |

So the gap is the circuit's large-signal behaviour at every corner, and the old bench added between 0.2 and 2.7 dB of its own, in either direction. The mended figures are the worst tones of `python3 -m veetapline.tone_rerun RUN OUT` at commit dec57b4, where RUN is the corner's folder of the 4036738 sign-off run.

## Bench changes

- Each tone state is a run of its own from its operating point, the fitted codes in one and code zero in the other, and no code switches during a run.
- The fit takes the second and third harmonics beside the tone, as well as the cubic drift.
- Both runs use the trapezoidal rule at 4 ps. Against the known answer at `tt` (AC at -30 dBm) it reads 45.00 against 45.05 dB.
- The runs at the fitted codes start from node sets made for those codes. From the code-zero node sets their operating point failed gmin and source stepping at `slow_cold` and ended in ngspice's transient operating point, 73 s of CPU each time. At first the bench solved that operating point once and passed it to the five runs (307b1e7). Every canceller bench now makes node sets for each code setting from the taps solved alone, and the tone runs take those.
- The run at the codes settles 4 periods and fits 2, and the run at code zero settles 2 and fits 2.

The last two items make the bench cheaper (commits 488b052 and 307b1e7). Against the mended bench with 5 periods of settling and 6 of window in both runs (dec57b4) they give the same figure to the printed digit at every tone of `tt` and `slow_cold`:

| Tone | `tt`, dec57b4 | `tt`, 307b1e7 | `slow_cold`, dec57b4 | `slow_cold`, 307b1e7 |
|---|---|---|---|---|
| 1.98 GHz | 38.58 | 38.58 | 39.19 | 39.20 |
| 1.99 GHz | 38.94 | 38.95 | 39.36 | 39.37 |
| 2.00 GHz | 39.28 | 39.28 | 39.50 | 39.50 |
| 2.01 GHz | 39.58 | 39.58 | 39.61 | 39.61 |
| 2.02 GHz | 39.83 | 39.83 | 39.69 | 39.69 |

The largest difference is 0.007 dB. The operating point alone moves the `slow_cold` figures by 0.013 dB, because from the held node sets it converges to slightly different node voltages than through the transient ramp. At `fast_cold` the 2-period window reads up to 0.1 dB above the 6-period one, and there the 4 ps step leaves about 1 dB of uncertainty anyway. A 2 ps step would cut that to a few tenths at twice the cost. We did not take it because the corner sits 34 dB above the specification's limit.

The whole bench at commit 307b1e7 (022db32 differs only in a docstring) (`signoff sim signoff/veetapline.toml cancel --corner tt --samples 0 -j 1`, and the same at `slow_cold`) fitted the same codes as 4036738 at both corners, so its figures compare like with like. It printed `min_db` 38.58 dB at `tt` against 37.69 dB before, and 39.20 dB at `slow_cold` against 37.99 dB, with the tones as in the table above. The five tones took 294 s of wall time at `tt` and 269 s at `slow_cold`, two runs at a time, against 8 and 10 minutes in the 4036738 run.

## CPU time per tone

| Bench | `tt` | `slow_cold` |
|---|---|---|
| 4036738, one switched run of 18.5 periods, gear at 4 ps | 151 s | 154 s |
| dec57b4, two runs of 11 periods, trapezoidal at 4 ps | 147 to 212 s | 230 to 286 s |
| 488b052, runs of 6 and 4 periods | 82 to 113 s | 134 to 186 s |
| 307b1e7, with the held node sets | 86 to 92 s | 88 to 90 s |

The 4036738 figures come from its tone 0 decks rerun alone with ngspice. In the sign-off run itself its tones took 141 to 181 s at `tt` and 160 to 276 s at `slow_cold`, from the times of their files. The other rows are `tone_rerun` at the commit named, one run at a time on a shared machine. With the held node sets the bench spends 27 s (`tt`) and 101 s (`slow_cold`) once on the operating points at code zero and at the codes. The whole bench took 918 s of CPU at `tt` and 1991 s at `slow_cold`, most of it in the AC runs of the bit weights (6 and 21 minutes).

## Not done

The code fit works on AC runs and cannot see the large-signal vector. A refinement round on the -10 dBm residual that takes the vector as part of the leakage should recover much of the gap at `tt` and `slow_hot`, and was not tried. The bench still reads the first nanoseconds after the tone starts, within about 0.1 dB of the figure 40 ns later.
