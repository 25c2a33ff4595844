# All-pass stage, second cut: attempt 2, lead across R_S

We bypassed R_S with a MIM capacitor (`CS`), as the first cut did, to give the pair's transconductance a lead at 2 GHz and take delay off the core. Figures are from the schematic in the block testbench at `tt`:

| CS (fF) | Tuned code | Core delay (ps) | Follower delay (ps) | Follower load (fF) | Gate to gate | Stage delay (ps) |
|---|---|---|---|---|---|---|
| 0 (R_S 450 Ω) | 5 | 83.1 | 13.7 | 535 | 0.67 | 97.3 |
| 80 (R_S 450 Ω) | 7 | 77.4 | 14.4 | 568 | 0.61 | 92.5 |
| 200 (R_S 600 Ω) | 11 | 72.3 | 18.1 | 650 | 0.55 | 90.5 |

The lead raises g at 2 GHz, so the 90° code moves up and the core needs more C_F. That extra C_F is load on the previous follower, so the follower delay grows and gives back part of the gain. The core delay falls because the zero and the pole part, which is the same trade as a replica that holds the wrong ratio.

Not kept. Each picosecond gained costs about 0.01 of gain gate to gate, and the stage falls below 0.65 before it reaches 88 ps.
