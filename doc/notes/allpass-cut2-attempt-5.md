# All-pass stage, second cut: attempt 5, the cell as handed back

From attempt 4 we made the stage coupling 4 pF (bottom-plate estimate 25 fF on the driving side) to lift the gate-side divider, cut the trim device to 6 µm, and set `MF` and `MS` at 32 µm. The follower runs at 1.0 to 1.4 mA a side and the core at about 0.6 mA a side, so the stage takes 3.78 mA at `tt` against 4.47 mA in the first cut.

Figures are from the schematic in the block testbench, run by `signoff sim` at each corner:

| Figure | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| tuned code | 6 | 4 | 4 | 8 |
| core phase (deg) | 89.8 | 91.9 | 92.5 | 90.0 |
| core gain | 0.776 | 0.778 | 0.796 | 0.765 |
| core delay (ps) | 82.6 | 81.8 | 81.9 | 83.0 |
| follower gain | 0.918 | 0.917 | 0.939 | 0.918 |
| follower delay (ps) | 15.4 | 19.8 | 17.2 | 12.9 |
| follower load (mS, fF) | 2.04, 529 | 1.86, 517 | 1.83, 523 | 2.11, 541 |
| gate to gate | 0.670 | 0.678 | 0.709 | 0.653 |
| stage delay (ps) | 98.4 | 102.1 | 99.5 | 96.2 |
| C_p, C_F (fF) | 72.9, 197.6 | 75.1, 171.6 | 75.6, 172.2 | 71.8, 216.9 |
| ωτ at codes 0 and 15 | 0.51, 1.78 | 0.58, 2.10 | 0.58, 2.07 | 0.44, 1.49 |
| stage supply (mA) | 3.78 | 3.78 | 3.11 | 3.90 |

The gain meets 0.65 at every corner, the tuned code lies in 4 to 11, ωτ meets both tune rows, and at 1.75 and 2.15 GHz a code brings the core within 2.5° of 90° at every corner. The stage delay misses 88 ps by 8 to 14 ps, C_p misses 50 fF by 22 to 26 fF, and the follower delay misses 8 ps by 5 to 12 ps.

We also ran the follower at twice the current (2.44 mA a side, every follower device doubled) at `tt`. Its delay fell to 10.0 ps, the stage to 92.9 ps, and the gain to 0.633 because the larger `MF` raised C_p to 90 fF. The follower's load is about 530 fF, of which the first-cut tap is 212 fF and the next core about 200 fF. No follower within the stage's power can drive that in 8 ps, so the delay row stays out of reach until the tap input shrinks.
