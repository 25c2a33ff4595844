# All-pass stage, second cut: attempt 1, flipped-voltage follower

The first cut's plain follower gave 0.63 and about 18 ps into its load. We replaced it with a flipped-voltage follower on each side: the input device `MF` (body on its source in its own p-well), a PMOS current source `MI` on a new bias line `vbf`, and the shunt device `MS` from the output to vss. The follower's output impedance is then its input device's 1/gm divided by the loop gain of `MF` and `MS`, so it drives the load with far less lag for the same current. The bank kept its two-plate series form with the middle nodes at vss, and the replica in `biasgen` was set to hold g·R_L at 0.85 instead of 1.22.

The block testbench now carries the bias generator, so the replica loop sets the tails at every corner. Figures are from the schematic at `tt`, with the first-cut taps as loads:

| Run | Follower | Tuned code | Core gain | Follower gain | Follower delay (ps) | C_p (fF) | C_F (fF) | Gate to gate | Stage delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| a | MF 20 µm, 0.8 mA | 4 | 0.71 | 0.98 | 23.4 | not measured | not measured | 0.63 | 106.9 |
| b | MF 40 µm, 1.09 mA | 3 | 0.71 | 0.95 | 14.9 | 98.5 | 156 | 0.62 | 99.7 |
| c | MF 24 µm, bank switches halved | 4 | 0.71 | 0.94 | 17.4 | 77.7 | 174 | 0.61 | 100.3 |

What we learned:
- The follower's load is about 520 to 540 fF and 1.4 to 1.7 mS per side at 2 GHz. The first-cut tap alone is 212 fF, and the next core about 200 fF.
- C_p was 98.5 fF in run b. The follower input (gate-drain overlap of `MF`, 17.5 fF at 40 µm, and its Miller share), the bank switches (about 1 fF per µm of switch, seen through the drain plate) and the pair's drain junction make most of it.
- The core alone reads about 83 ps at its 90° code, a few ps above 1/ω.

Not kept as drawn. Gain and delay both miss.
