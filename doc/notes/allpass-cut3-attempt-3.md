# All-pass stage, third cut: attempt 3, the cell as handed back

Attempt 1 left ωτ at code 0 at 0.815 at `slow_hot`, and attempt 2 showed that the bank cannot shrink. We cut the fixed C_F further, to 21 fF (3.742 µm a side, two pieces per side in the drawing), and kept the full bank with its 20 fF step. R_L, the pair, the followers and the replica ratio are those of the second cut, so the stage current is unchanged. The drawing is the third-cut floorplan (pair over C_F, spaced gate and drain tracks). DRC and LVS are clean.

Figures are from the whole canceller (`gd` bench, extracted line):

| Figure | Limit | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|---|
| tuned code | 4 to 11 | 6 | 5 | 5 | 8 |
| stage gain | at least 0.65 | 0.556 to 0.563 | 0.548 to 0.555 | 0.582 to 0.592 | 0.537 to 0.542 |
| stage delay (ps) | 72 to 88 | 90.9 to 99.1 | 93.9 to 104.9 | 90.9 to 100.3 | 90.7 to 97.6 |
| ωτ at code 0 | at most 0.76 | 0.61 to 0.65 | 0.69 to 0.75 | 0.67 to 0.71 | 0.55 to 0.58 |
| ωτ at code 15 | at least 1.47 | 1.88 to 2.15 | 2.37 to 2.90 | 2.23 to 2.61 | 1.56 to 1.72 |
| tap delay step (ps) | 60 to 100 | 84.1 to 97.5 | 86.7 to 103.6 | 85.2 to 99.3 | 82.4 to 93.5 |
| gain at 1.75 and 2.25 GHz against 2 GHz (dB) | within 1.5 | -0.31 to 0.36 | -0.35 to 0.40 | -0.35 to 0.41 | -0.23 to 0.27 |

The three tune rows are met at every corner we ran, with 0.008 of margin on ωτ at code 0 at `slow_hot`. The gain is 0.015 below the same drawing with the 63 fF C_F at `tt`, and 0.06 to 0.11 short of 0.65. The stage delay misses 88 ps by 3 to 17 ps, and the tap delay step misses 100 ps at `slow_hot` by 3.6 ps.

The line testbench (extracted line alone, 40 Ω drive a side, 150 fF on every output, stage 2 port to port, code nearest 80 ps) meets its 72 to 88 ps row at every corner. The second-cut drawing missed it at `slow_hot` (92.1 ps) and `slow_cold` (88.5 ps).

| Corner | Code | Delay (ps) | Gain | Delay at code 0 and its peak (ps) |
|---|---|---|---|---|
| `tt` | 1 | 79.7 | 0.627 | 75.5, 98.6 |
| `slow_hot` | 0 | 83.2 | 0.660 | 83.2, 103.2 |
| `slow_cold` | 0 | 78.6 | 0.695 | 78.6, 99.3 |
| `fast_cold` | 2 | 79.4 | 0.581 | 70.5, 96.5 |

With the crossed feed-forward fault planted and the layout rebuilt from the patched schematic, ωτ at code 15 falls to 0.20 to 0.24 at `tt`, so the fault still fails its row.

We also tried a smaller bank with the same C_F (0.81 of the plate area) and a C_F of 15 fF:

| Change | Corner | Gain | ωτ at code 0 | ωτ at code 15 | Outcome |
|---|---|---|---|---|---|
| bank at 0.81 of its area | `tt` | 0.567 to 0.574 | 0.61 to 0.64 | 1.60 to 1.79 | code 15 reads 1.34 to 1.46 at `fast_cold` |
| C_F of 15 fF | `tt` | 0.512 to 0.519 | 0.65 to 0.69 | 1.95 to 2.22 | DRC fails (M3.b, M5.b) |

The 15 fF pieces needed a wider search for their bottom-plate riser. That drawing fails DRC and was not kept, and we did not trace why its gain fell.

## Why the gain stays out of reach

At the tuned code the core gain is about the geometric mean of its low-frequency gain g·R_L (held near 0.85 by the replica) and its high-frequency gain C_F/(C_F + C_p). With R_L set by τ, that product is g·τ·C_F/(C_F + C_p)², which is largest when C_F equals C_p, so the stage gain is bounded by about the square root of g·τ/(4·C_p) at a given pair current. The drawn drain node carries about 85 fF of wire on top of the 70 fF of devices that the schematic already had. Reaching 0.65 needs C_p back near its schematic value, or more core current, and the canceller drew 35.2 mW of its 36 mW at `tt` in the last whole sign-off run. A lower replica ratio moves the zero onto the pole but lowers the gain further.

At a 90° lag the core gives at most 1/ω (79.6 ps), and the follower took 11.5 to 17.5 ps into about 530 fF of next-stage and tap load in the second-cut block testbench (schematic). The delay row therefore needs a faster follower or a lighter tap input, and the drawn loads on the follower output (about 100 fF on `o1p`) add to it.

## In the whole canceller

The third cut is the released line. In the whole sign-off run of commit 6ae36a5 (extracted line) it meets `tune_low` (0.750 at worst, at `slow_hot`), `tune_high` (1.61 at `fast_cold`) and the tuned code's window (5 to 8), and the line's own row (`signoff/delay_line.toml`, 78.6 to 83.2 ps). Against the second cut it gives up a little where the rows were already missed: stage gain 0.537 to 0.592 against 0.542 to 0.620, tap full scale 0.93 mS at `slow_hot` against 1.03, and cancellation 33.6 dB at `slow_hot` and 37.7 dB at `tt` against 36.0 and 42.4. With the smaller fixed C_F the tuned codes switch in more of the bank, whose plates add to C_p, so the core gain at its 90 degree lag falls at the slow corners, where the second cut sat at code 2 outside the window.

