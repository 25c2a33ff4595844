# IIP3 attempt 5: differential drive with tap 0 linearized

With the differential drive of attempt 4 the tap 0 path reads 8.60 dBm at `slow_hot`. Tap 0's own products now dominate, so we looked for the tap 0 setting that the row needs, and for what is left in `inbuf`.

## Tap 0 stand-ins

The tap designer adds a degeneration parameter. We stood in for it with a local copy of the tap in which every slice's R_S is scaled by a factor, and raised tap 0's scale so that its full scale stays above 2 mS. The tap's current grows with its scale. Drive block testbench, schematic, second-cut `inbuf`:

| Tap 0 | Corner | IIP3, tap 0 (dBm) | Full scale, sign 0 / 1 (mS) | inbuf output alone (dBm) | Supply (mA) |
|---|---|---|---|---|---|
| first cut (R_S x 1, scale 1.2) | tt | 9.88 | 2.80 / 2.71 | 17.5 | 21.79 |
| R_S x 3, scale 1.8 | tt | 12.03 | 2.98 / 2.85 | 17.2 | 22.98 |
| first cut (R_S x 1, scale 1.2) | slow_hot | 8.60 | 2.31 / 2.22 | 15.3 | 20.25 |
| R_S x 2, scale 1.2 | slow_hot | 9.59 | 1.96 / 1.87 | 15.3 | 20.20 |
| R_S x 3, scale 1.8 | slow_hot | 9.95 | 2.49 / 2.37 | 15.0 | 21.36 |
| R_S x 4, scale 2.4 | slow_hot | 10.05 | 2.88 / 2.75 | 14.7 | 22.46 |

The R_S x 2 case used a splitter that differs from the committed one only in its replica (1/20 instead of 1/16). R_S x 2 alone leaves the full scale under 2 mS. R_S x 3 at scale 1.8 reaches the +12 dBm target at `tt` and stays 0.05 dB short of +10 dBm at `slow_hot`. It costs 1.19 mA at `tt` (1.43 mW), which would take the first cut's 35.24 mW to about 36.7 mW, over the 36 mW row, unless another block gives up the difference. R_S x 4 at scale 2.4 is the first point that holds +10 dBm at `slow_hot`, at about twice that current. The stage 1 path does not depend on tap 0 and stays at 9.88 dBm (`slow_hot`) and 9.45 dBm (`slow_cold`).

## What is left in inbuf

The larger tap 0 loads `buf` and `bufn` more, and the inbuf outputs alone then correspond to 14.7 to 15.3 dBm at `rfin` at `slow_hot`. That caps the tap 0 path near +10 dBm however linear the tap becomes. We tried the following at `slow_hot` (schematic). Figures given as a difference are against the committed circuit in the same testbench, which was an earlier inbuf testbench load (about 1.6 mS and 460 fF) or 420 fF alone on each output.

| Change | inbuf (mA) | IIP3 at the outputs (dBm) |
|---|---|---|
| committed (W = 160 um, R = 110 ohm) | 2.29 | 15.2 |
| R = 99 ohm (3.0 mA at `tt`) | 2.43 | +0.2 dB |
| gate 60 mV above the drain, replica resistor split | 2.53 | +0.2 dB |
| W = 240 um, R = 120 ohm | 2.15 | +0.9 dB against W = 160 um at 120 ohm, inverted output 14 degrees late |
| drain at vdd (follower alone, no inverted output) | 2.36 | +0.9 dB |

The split-load stage is limited by the current that its load draws. Each output sees about 2.2 mS and 535 fF from stage 1 and tap 0, so the signal current at -10 dBm is about half the bias at `slow_hot`. The drain swing adds less than 1 dB. More current buys about 0.45 dB for 17 % (2.07 to 2.43 mA at `slow_hot`), and none of the changes was kept.

## Where this leaves the row

Schematic, drive block testbench, `slow_hot`: 8.60 dBm with the first-cut tap 0, 10.05 dBm with tap 0 at R_S x 4 and scale 2.4. The stage 1 path misses at 9.88 dBm (`slow_hot`) and 9.45 dBm (`slow_cold`), which is set by stage 1 (its output alone corresponds to 11.4 and 10.8 dBm). The row stays missed until the tap and `allpass` designers have their second cuts and the power budget gives tap 0 its current.
