# IIP3 attempt 4: differential drive from a phase splitter in inbuf

Attempt 3 showed that the single-ended drive itself limits tap 0, so `inbuf` now gives stage 1 and tap 0 a differential drive. The phase splitter is a split-load stage (see "inbuf: split-load phase splitter"). It takes the current of the first-cut follower, so the differential drive costs no power.

## PMOS split-load stage

We first kept the PMOS follower (W = 240 to 600 um, L = 0.13 um, body on source) and put R_S in its source and R_D in its drain, with the gate AC-coupled and biased from a replica. The inverted output lagged by 24 to 52 degrees, and the differential gain was 0.50 to 0.55 with the attenuator at 0.5. The drain junction and Cgd of the wide PMOS sit on the high-impedance output. Balancing them with a capacitor on the source output needed about 0.6 pF there, which puts the pole of both outputs near 1.4 GHz. This was not kept.

## NMOS split-load stage

An NMOS of the same gm has a quarter of the capacitance. With W = 80 um the outputs were within 3.4 degrees and 2 % of each other at `tt`. Sweeps of width, length, current and the balance capacitor in a fast inbuf testbench at `slow_hot` gave:
- width 80, 160 and 240 um: 15.3, 16.5 and 17.3 dBm at the outputs, with the inverted output lagging 2, 8 and 14 degrees at 96 fF of balance capacitance;
- L = 0.2 or 0.3 um: within 0.3 dB, and lower gain;
- body on source (isolated p-well): 1 dB worse at the same width;
- more balance capacitance: evens the outputs but costs up to 2 dB, because the source follower then carries more capacitive current.

We took W = 160 um with 96 fF, at 2.8 mA (`tt`).

## Result

Drive block testbench, schematic, first-cut `allpass` and `tap` (tap 0 at scale 1.2). The first-cut columns come from the same testbench with the first-cut follower wired single-ended, as the top level wires it today.

| Figure | First cut, `tt` | Splitter, `tt` | First cut, `slow_hot` | Splitter, `slow_hot` |
|---|---|---|---|---|
| IIP3, tap 0 at +63 (dBm) | 8.05 | 9.88 | 5.71 | 8.60 |
| IIP3, tap 1 at +63, stage 1 path (dBm) | 10.36 | 11.15 | 8.63 | 9.88 |
| tap 0 full scale, sign 0 / sign 1 (mS) | 2.21 / 3.14 | 2.80 / 2.71 | 1.75 / 2.74 | 2.31 / 2.22 |
| angle between tap 0 signs (deg) | 25.1 | 2.0 | 29.8 | 2.5 |
| stage 1 output common mode per differential volt | 0.336 | 0.029 | 0.320 | 0.027 |
| inbuf output alone, as IIP3 at `rfin` (dBm) | 14.6 | 17.5 | 11.8 | 15.3 |
| least Vds - Vdsat, inbuf (V) | 0.181 | 0.230 | 0.175 | 0.213 |
| least Vds - Vdsat, stage 1 (V) | 0.050 | 0.102 | -0.037 | -0.025 |

The tap 0 path gains about 3 dB at `slow_hot` and the two signs of tap 0 come within a few degrees. The row is still missed. Tap 0's own products now dominate, and the inbuf outputs correspond to about 15 dBm at `rfin` at `slow_hot`. The stage 1 path is set by stage 1 itself (its output alone corresponds to about 11.4 dBm at `slow_hot`). The stage 1 margin under signal is still negative at `slow_hot`, on its follower sinks (MSP -0.025 V, MSN -0.019 V), which keep only 16 mV at rest. Its tails, which swung with the common mode, now keep 0.030 to 0.035 V.

## Whole canceller

We also wired the cell into a scratch copy of the top level and ran the `iip3` testbench at every corner (schematic). The first cut's worst was 5.64 dBm at `slow_hot`.

| Corner | Tap 0 (dBm) | Tap 1 (dBm) | Tap 2 (dBm) | Tap 3 (dBm) |
|---|---|---|---|---|
| tt | 9.80 | 10.93 | 11.63 | 11.24 |
| slow_hot | 8.56 | 9.95 | 10.48 | 10.76 |
| slow_cold | 8.77 | 9.37 | 9.69 | 9.47 |
| fast_cold | 10.99 | 11.89 | 12.39 | 12.07 |

The tap 0 and tap 1 figures agree with the drive block testbench within 0.2 dB. At `slow_cold` every tap misses, so the line after stage 1 also needs the `allpass` second cut there. Tap 3 reads 9.47 dBm against 9.73 dBm in IIP3 attempt 1, which was taken at other tune codes, and we did not rerun the first cut tap by tap to separate the two.
