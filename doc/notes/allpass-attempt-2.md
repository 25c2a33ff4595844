# All-pass stage: attempt 2, follower in an isolated p-well

With the real tap input on every follower output (about 300, 340 and 400 fF per side for taps 1 to 3), the first cut reads 94.7, 94.9 and 103.0 ps at its best code at `tt`, with a gate-to-gate gain of 0.44. These and the figures below come from the schematic in the block testbench.

We placed each follower in an isolated p-well (`isolbox`, 20 µm by 14 µm, n-well ring at vdd) with its body tied to its source. This removes gmb from the follower's output conductance, so the output pole drops, and the well junction adds load on the same node.

| Corner | Stage 1, 2, 3 delay (ps) | ωτ code 0 | ωτ code 15 | Gain gate to gate |
|---|---|---|---|---|
| `tt` | 98.5, 98.5, 106.7 | 0.76 | 2.98 | 0.44 |

The delay rose by about 3.5 ps and the gain did not move. Only `tt` was run. Not kept.
