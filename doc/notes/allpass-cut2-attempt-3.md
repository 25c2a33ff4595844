# All-pass stage, second cut: attempt 3, smaller pair and follower current

From attempt 1 we halved the pair (20 µm, L = 0.35 µm), cut R_S from 600 to 300 Ω so that the replica loop settles near 0.8 mA a side, and gave the follower its 1.2 mA budget (`MI` 33 µm at L = 0.13 µm from a 1 µm diode at 40 µA). The replica pair in `biasgen` follows the core at one eighth, and the pair copy that sets vbg was halved with it. Figures are from the schematic in the block testbench:

| Run, corner | Bank switches (µm) | Tuned code | Core gain | Core delay (ps) | Follower gain | Follower delay (ps) | C_p (fF) | Gate to gate | Stage delay (ps) |
|---|---|---|---|---|---|---|---|---|---|
| a, `tt` | 1, 2, 4, 8 | 5 | 0.81 | 83.1 | 0.94 | 13.4 | 62.5 | 0.70 | 96.8 |
| b, `tt` | 3, 6, 12, 24 | 5 | 0.80 | 83.3 | 0.95 | 14.0 | 87.1 | 0.69 | 97.7 |
| c, `tt` | 0.5, 1, 2, 4 | 6 | 0.76 | 80.4 | 0.94 | 13.0 | 56.2 | 0.66 | 94.3 |
| d, `tt`, 1.47 mA follower | 1, 2, 4, 8 | 5 | 0.80 | 82.7 | 0.94 | 11.6 | 64.1 | 0.70 | 94.6 |
| a, `slow_hot` | 1, 2, 4, 8 | 3 | 0.78 | 83.2 | 0.90 | 21.8 | 69.5 | 0.66 | 105.4 |
| a, `fast_cold` | 1, 2, 4, 8 | 8 | 0.79 | 83.2 | 0.90 | 11.4 | 65.1 | 0.65 | 94.9 |

What we found:
- The gain now meets 0.65 gate to gate, and the stage delay misses by 7 to 17 ps.
- Narrow switches lower C_p but put their on-resistance in series with C_F (about 11 ps of R·C per segment at 1 µm per 18 fF), which moves the core's balance and costs gain. We kept 1 µm per 18 fF.
- At `slow_hot` the shunt device `MS` sits at 0.15 V drain to source against 0.26 V of saturation voltage, because the core drains settle at 0.81 V and `MF` needs 0.66 V of gate to source there. The follower loop then has little gain, which explains the 21.8 ps.
- The tuned code is 3 at `slow_hot`, below the window of 4 to 11, and ωτ at code 15 is about 1.4 at `fast_cold`, below 1.47.
- A larger follower current buys about 1.8 ps per 0.25 mA.

Not kept. Attempt 4 re-centres the bank and mends the follower's headroom.
