# All-pass stage, second cut: attempt 5, the cell as handed back

From attempt 4 we made the stage coupling 4 pF (bottom-plate estimate 25 fF on the driving side) to lift the gate-side divider, cut the trim device to 6 µm, and set `MF` and `MS` at 32 µm. The vbb copy of `MF` first ran at two thirds of the follower's current density, which left `MS` 50 to 60 mV inside triode at every corner. It now matches the follower's density (0.52 µm at 20 µA) and stands on 18.5 kΩ, so the follower output sits at 0.23 to 0.28 V. The follower runs at 1.0 to 1.4 mA a side and the core at about 0.64 mA a side, so the stage takes 3.80 mA at `tt` against 4.47 mA in the first cut.

Figures are from the schematic in the block testbench, run by `signoff sim` at each corner:

| Figure | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| tuned code | 6 | 4 | 5 | 8 |
| core phase (deg) | 90.1 | 92.1 | 87.3 | 90.2 |
| core gain | 0.778 | 0.782 | 0.788 | 0.767 |
| core delay (ps) | 82.5 | 81.7 | 82.0 | 82.9 |
| follower gain | 0.922 | 0.928 | 0.949 | 0.916 |
| follower delay (ps) | 13.7 | 17.6 | 15.2 | 11.5 |
| follower load (mS, fF) | 2.05, 530 | 1.87, 518 | 2.03, 529 | 2.11, 541 |
| gate to gate | 0.675 | 0.689 | 0.709 | 0.653 |
| stage delay (ps) | 96.6 | 99.8 | 97.9 | 94.7 |
| C_p, C_F (fF) | 71.0, 197.6 | 72.9, 171.6 | 73.1, 192.0 | 70.3, 216.9 |
| ωτ at codes 0 and 15 | 0.51, 1.77 | 0.58, 2.09 | 0.57, 2.06 | 0.44, 1.49 |
| stage supply (mA) | 3.80 | 3.80 | 3.13 | 3.92 |

Least V_DS - Vdsat of stage 2 at its operating point (V):

| Device | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `MF` follower input | 0.18 | 0.22 | 0.30 | 0.14 |
| `MS` follower shunt | 0.038 | 0.020 | 0.026 | 0.052 |
| `MI` follower source | 0.22 | 0.13 | 0.15 | 0.32 |
| `MP` pair | 0.46 | 0.30 | 0.51 | 0.58 |
| `MTP` tail | 0.11 | 0.019 | 0.087 | 0.17 |

The gain meets 0.65 at every corner, the tuned code lies in 4 to 11, ωτ meets both tune rows, and at 1.75 and 2.15 GHz a code brings the core within 2.2° of 90° at every corner. The follower gain meets 0.85. The stage delay misses 88 ps by 7 to 12 ps, C_p misses 50 fF by 20 to 23 fF, and the follower delay misses 8 ps by 3.5 to 10 ps. The shunt device and the tail at `slow_hot` keep only 20 mV of margin at rest, so the margins under two -10 dBm tones are likely to fail.

We also ran the follower at twice the current (2.44 mA a side, every follower device doubled, DC-bias fix not yet in) at `tt`. Its delay fell to 10.0 ps, the stage to 92.9 ps, and the gain to 0.633 because the larger `MF` raised C_p to 90 fF. The follower's load is about 530 fF, of which the first-cut tap is 212 fF and the next core about 200 fF. No follower within the stage's power can drive that in 8 ps, so the delay row stays out of reach until the tap input shrinks.
