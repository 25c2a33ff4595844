# Tap second cut, attempt 2: resistive tails and a local gate bias

This is the cell as committed. Each side of every slice has an rppd tail from vdd instead of a PMOS tail, and the pair gates are biased from `vgate`, a node made inside the tap. A copy of the `vbp` reference (PMOS 4 µm / 0.5 µm, 20 µA) feeds an NMOS mirror that pulls 20 µA through a replica of one unit at scale 1: one unit tail resistor (RR) in series with one unit pair device (MR, diode connected). The pair source then sits one unit tail drop below vdd, about 94 mV at `tt`, and the side current is set by the ratio of RR to the tail resistors, 20 µA per unit and per unit of `scale`. The `vbg` pin is gone.

The rest of the slice:
- pair 1.4 µm per unit, L = 0.13 µm, body at source;
- R_S 3.5 µm long per 0.5 µm of width, times `degen`;
- steering switch 1.5 µm per unit and dump switch 0.8 µm per unit, both in the pair well (body on the pair source), which moves their well capacitance to the source node where the tail resistor swamps it;
- cascode 0.9 µm per unit, gate at vss, body at its source;
- static decode as in the first cut.

The `degen` parameter lengthens every R_S. At `tt` and scale 1.9 the gate transadmittance is 6.59, 6.14 and 5.62 mS at `degen` = 1, 2 and 4, with noise ratios of 2.54, 2.63 and 2.75 (scratch copy of the block testbench without the code sweep). The current does not change, so tap 0 can trade transadmittance for linearity at no cost in current. IIP3 itself was not simulated.

The lower tail drop freed about 0.2 V for the pair, which let the cascode run at a higher density. The cascode width was then taken as low as the pair margin at `slow_hot` allows.

## Result

Schematic, tap block testbench, scale 1.9, `degen` = 1, margins at `isum` = 0.34 V:

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gate transadmittance, each sign (mS) | 6.59 | 5.17 | 5.88 | 7.94 |
| Phase (deg) | -35.9 | -40.4 | -37.5 | -31.7 |
| Non-monotonic steps | 0 | 0 | 0 | 0 |
| Phase spread, codes 8 to 63 (deg) | 2.8 | 3.3 | 3.1 | 2.3 |
| Input capacitance per port (fF) | 287 | 286 | 291 | 287 |
| Input capacitance per mS (fF) | 43.5 | 55.4 | 49.5 | 36.1 |
| Common-mode transadmittance (mS) | 8.53 | 6.82 | 7.50 | 10.15 |
| Single-ended sign ratio | 0.21 | 0.20 | 0.22 | 0.22 |
| Output noise (pA/rtHz) | 16.7 | 17.0 | 14.8 | 16.3 |
| Noise over 4kT.G | 2.54 | 2.81 | 2.68 | 2.39 |
| Supply current (mA) | 4.58 | 4.14 | 3.95 | 5.04 |
| mA per mS | 0.70 | 0.80 | 0.67 | 0.63 |
| isum, code 0 (fF) | 72 | 74 | 73 | 71 |
| isum, full scale (fF) | 83 | 80 | 80 | 85 |
| isum, real part (mS) | 0.13 | 0.14 | 0.13 | 0.13 |
| Pair margin (mV) | 127 | 23 | 46 | 235 |
| Dumped pair margin (mV) | 167 | 67 | 91 | 267 |
| Cascode margin (mV) | 87 | 108 | 186 | 59 |

Against the first cut at `tt` the `isum` load falls from 323 to 83 fF per tap at scale 1.9 and moves by 11 fF with the code instead of 38 fF. The noise ratio falls from 3.5 to 2.5.

## What is still missed

- The `isum` load is 12.5 fF per mS at `tt`. Summed over the planned 24 mS of gate transadmittance that is about 300 fF, plus 60 fF of wire, against the 200 fF project row. About 55 fF of the 83 fF is the overlap and junction of 108 µm of cascode (0.5 fF per µm from the width sweep of attempt 1), and that width is the least that keeps the pair margin at `slow_hot`.
- The input capacitance is 36 to 55 fF per mS against the 25 fF aim, and the current is 0.63 to 0.80 mA per mS against 0.56.
- The common-mode transadmittance rose from 3.3 mS (first cut, same testbench) to 6.8 to 10.2 mS, because a tail resistor of about 40 ohm per side at scale 1.9 holds each source at common mode. With `inn` at AC ground, as at tap 0 today, one sign then gives only 0.21 of the other. The tap is usable only with a differential drive at every tap, which is the phase-splitter option of the plan. Attempt 4 shows that PMOS tails do not rescue the single-ended drive either.
- The tail resistors also pass vdd ripple at RF to `isum` with about the same transadmittance, so the supply of the taps needs its own decoupling.
- IIP3 was not simulated. The tail current over the gate transadmittance (0.35 V per side at `tt`) is close to the first cut's 0.31 V.
