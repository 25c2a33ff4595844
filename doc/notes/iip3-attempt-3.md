# IIP3 attempt 3: single-ended drive, tap 0 degenerated harder

The first cut drives stage 1 and tap 0 single-ended from the inbuf follower, with `inn` of both at AC ground. Tap 0 at full scale sets the worst IIP3 of the canceller. We first tried to keep that drive and linearize tap 0 alone, as the plan offers, before paying for a phase splitter.

## Testbench

The drive block testbench holds inbuf, stage 1 with stage 2 and tap 1 as its loads, tap 2 at code zero, and tap 0 at +63 into 50 ohm and 100 fF at `isum`, all biased by the bias generator. Stage 1 runs at the code whose core phase is nearest 90 degrees at 2 GHz. Two -10 dBm tones at 1.95 and 2.05 GHz run for 25 ns in 4 ps steps, and the tones and IM3 products are taken from the last 20 ns. For the degeneration we used a local copy of the tap with every slice's R_S scaled by a factor, and tap 0 at its scale of 1.2. All figures come from the schematic.

With the first cut the testbench reads 5.71 dBm at `slow_hot`, which agrees with the 5.64 dBm of the whole-canceller `iip3` testbench, so the block testbench holds the products that matter.

## Result

| Case (`slow_hot`) | IIP3 (dBm) | Full scale, sign 0 / sign 1 (mS) | Angle between signs (deg) |
|---|---|---|---|
| first cut | 5.71 | 1.75 / 2.74 | 29.8 |
| tap 0 R_S doubled | 6.13 | 1.42 / 2.44 | 36.8 |

Doubling R_S gained only 0.4 dB and took one sign well below the 2 mS row. The stage 1 path (tap 1 at +63) stays at 8.61 dBm, since nothing changed there.

## Cause

Two things limit this drive, and tap 0's degeneration touches neither:
- Half the drive is common mode. It reaches both drains through the capacitance of the tap's source nodes, and for one sign it adds to the wanted current and for the other it subtracts. A larger R_S lowers the differential current but not the common-mode one, so the signs drift further apart.
- The follower output itself carries the products of the full single-ended swing. At `slow_hot` `buf` alone corresponds to 11.8 dBm at `rfin`.

At `tt` we checked the first point with ideal controlled sources from `buf` into tap 0 (scratch deck only). The same differential voltage gave 8.30 dBm single-ended and 9.81 dBm balanced, with 2.23 / 3.17 mS against 2.57 / 2.72 mS.

We did not try a broadband common-mode load in stage 1, because `allpass` is not ours and the differential drive of attempt 4 removes the common mode at its source. The single-ended drive was not kept.
