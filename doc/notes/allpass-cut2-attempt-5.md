# All-pass stage, second cut: attempt 5, the cell as handed back

From attempt 4 we made the stage coupling 4 pF (bottom-plate estimate 25 fF on the driving side) to lift the gate-side divider, cut the trim device to 6 µm, and set `MF` and `MS` at 32 µm. The vbb copy of `MF` first ran at two thirds of the follower's current density, which left `MS` 50 to 60 mV inside triode at every corner. It now matches the follower's density (0.52 µm at 20 µA) and stands on 20.5 kΩ, so the follower output sits at 0.24 to 0.30 V. The gate-bias resistor of the vbg copy went from 15.3 to 20 µm to give the tails more room at `slow_hot`. The follower runs at 1.0 to 1.4 mA a side and the core at about 0.67 mA a side, so the stage takes 3.88 mA at `tt` against 4.47 mA in the first cut.

Figures are from the schematic in the block testbench, run by `signoff sim` at each corner:

| Figure | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| tuned code | 6 | 4 | 5 | 8 |
| core phase (deg) | 90.7 | 92.4 | 88.2 | 90.5 |
| core gain | 0.787 | 0.784 | 0.800 | 0.770 |
| core delay (ps) | 82.3 | 81.6 | 81.7 | 82.8 |
| follower gain | 0.920 | 0.927 | 0.949 | 0.912 |
| follower delay (ps) | 13.6 | 17.5 | 15.1 | 11.5 |
| follower load (mS, fF) | 2.07, 531 | 1.88, 518 | 2.06, 531 | 2.12, 542 |
| gate to gate | 0.681 | 0.691 | 0.719 | 0.652 |
| stage delay (ps) | 96.3 | 99.6 | 97.5 | 94.6 |
| C_p, C_F (fF) | 70.9, 197.7 | 72.8, 171.9 | 72.9, 192.0 | 70.4, 217.0 |
| ωτ at codes 0 and 15 | 0.50, 1.75 | 0.58, 2.08 | 0.56, 2.03 | 0.44, 1.48 |
| stage supply (mA) | 3.88 | 3.86 | 3.21 | 3.94 |

Least V_DS - Vdsat of stage 2 at its operating point, from operating-point runs of the same decks (V):

| Device | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| `MF` follower input | 0.16 | 0.20 | 0.29 | 0.12 |
| `MS` follower shunt | 0.057 | 0.035 | 0.041 | 0.074 |
| `MI` follower source | 0.22 | 0.13 | 0.15 | 0.32 |
| `MP` pair | 0.42 | 0.27 | 0.47 | 0.55 |
| `MTP` tail | 0.13 | 0.032 | 0.11 | 0.20 |

The gain meets 0.65 at every corner, the tuned code lies in 4 to 11, ωτ meets both tune rows, and at 1.75 and 2.15 GHz a code brings the core within 2° of 90° at every corner. The follower gain meets 0.85. The stage delay misses 88 ps by 7 to 12 ps, C_p misses 50 fF by 20 to 23 fF, and the follower delay misses 8 ps by 3.5 to 9.5 ps. The shunt device and the tail keep only 32 to 35 mV of margin at rest at `slow_hot`, so the margins under two -10 dBm tones may fail there. The trim devices (`MCP`, `MCN`) sit in triode at every corner. Note that ωτ at code 15 is 1.48 at `fast_cold`, close to its 1.47 limit. A 21 fF step raised it to 1.54 there but took the gain at `fast_cold` to 0.649, so the step stays at 20 fF.

We also ran the follower at twice the current (2.44 mA a side, every follower device doubled, DC-bias fix not yet in) at `tt`. Its delay fell to 10.0 ps, the stage to 92.9 ps, and the gain to 0.633 because the larger `MF` raised C_p to 90 fF. The follower's load is about 530 fF, of which the first-cut tap is 212 fF and the next core about 200 fF. No follower within the stage's power can drive that in 8 ps, so the delay row stays out of reach until the tap input shrinks.

In the whole canceller at `tt` (schematic, `gd` bench) the three stages take tune codes 8, 7 and 8 and read 96.1, 96.7 and 91.3 ps. ωτ is 0.55 to 0.58 at code 0 and 1.80 to 1.99 at code 15, and the delay steps between neighbouring taps are 94.6, 79.6 and 93.9 ps, inside 60 to 100 ps. The other corners of that bench were not run.
