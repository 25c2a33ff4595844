# All-pass stage: attempt 4, follower bypass and 2 mA follower

The follower adds 22 to 25 ps because it drives the tap input and the next coupling capacitor from about 70 Ω. We placed a 250 fF MIM capacitor (`CG`) from each core drain to its own follower output. Above the follower's pole the output is then driven from the drain through CG, and the follower lag falls to about 13 ps. CG loads the drain, so the fixed C_F was cut to 10 fF to hold ωτ at code 0. The follower tail went from 75 to 100 fingers (2.0 mA per side), and the coupling capacitor from 3 to 5 pF to recover some gain.

Figures from the schematic in the block testbench (real tap loads):

| Corner | Stage 1, 2, 3 delay (ps) | ωτ code 0 | ωτ code 15 | Gain gate to gate | Stage 2 supply (mA) |
|---|---|---|---|---|---|
| `tt` | 86.9, 86.5, 88.8 | 0.71 | 2.51 | 0.41 | 5.44 |
| `slow_hot` | 84.2, 83.6, 83.0 | 0.82 | 3.44 | 0.36 | 5.15 |
| `slow_cold` | 83.1, 82.8, 84.6 | 0.74 | 2.73 | 0.78 | 4.99 |

In the whole canceller at `tt` (schematic, `gd` bench) the stages read 86.2, 85.1 and 90.3 ps, the step from tap 2 to tap 3 grew to 103 ps against the 60 to 100 ps of the line's own row, and the AC-predicted cancellation was 41.9 dB.

Not kept. The delay is still outside the window at stage 3, and the attempt costs gain, supply current and the tap-delay row. The first cut stays in the line until a change brings the delay into the window without those losses. Other findings:
- Stage 3 reads 88.8 ps at `tt` in the block bench, just above 88 ps.
- ωτ at code 0 is 0.82 at `slow_hot`, above 0.76. The testbench holds vbn with a fixed reference, so the bias generator's g·R_L loop may move this.
- The gain is far below 0.85 and lower than the first cut. The gain at `slow_cold` is taken at a low best code, where the core gain is high.
- The stage takes 5.44 mA at `tt` against 4.75 mA in the power budget, because of the 2 mA followers.
- `fast_cold` was not run.
