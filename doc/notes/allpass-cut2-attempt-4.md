# All-pass stage, second cut: attempt 4, follower headroom and bank centre

Attempt 3 left the shunt device `MS` in triode at `slow_hot` and the tuned code at 3 there. A flipped-voltage follower only works while its input sits between V_GS(MF) + Vdsat(MS) and V_GS(MF) + V_GS(MS) - Vdsat(MF). The core drains follow vcm, which moves from 0.81 V at `slow_hot` to 1.14 V at `fast_cold`, and no sizing of `MF` and `MS` kept both ends of that window. At `fast_cold` with the replica at 0.75, `MF` sat at 0.10 V drain to source and the follower gave 0.53.

What we changed, step by step (schematic, block testbench):

| Run, corner | Change | Tuned code | Follower gain | Follower delay (ps) | C_p (fF) | Gate to gate | Stage delay (ps) |
|---|---|---|---|---|---|---|---|
| a, `slow_hot` | fixed C_F 78 fF, LSB 20 fF, `MS` 48 µm | 3 | 0.95 | 18.5 | 68.8 | 0.69 | 101.6 |
| b, `slow_hot` | fixed C_F 63 fF, R_S 220 Ω, `MF` and `MS` 48 µm | 4 | 0.96 | 16.7 | 68.3 | 0.71 | 100.4 |
| b, `tt` | as above | 6 | 0.92 | 13.0 | 69.7 | 0.67 | 97.2 |
| c, `fast_cold` | as b, replica at 0.75 | 7 | 0.53 | 14.3 | 94.1 | 0.34 | 97.8 |
| d, `fast_cold` | follower input AC-coupled (1 pF) and biased from vbb | 8 | 0.91 | 12.1 | 78.3 | 0.63 | 96.0 |
| d, `slow_hot` | as above | 4 | 0.92 | 17.6 | 78.9 | 0.67 | 100.9 |

The fix that held is run d. Each follower gate is coupled to its core drain through a MIM capacitor (`CK`, top plate on the drain) and biased through rhigh from a new line `vbb`. The bias generator makes vbb with a copy of `MF` at the follower's current density standing on an rppd resistor, so the follower output sits near 0.27 V at every corner, inside the window of both devices. The coupling costs about 3 % of gain and adds its bottom plate and the follower input in series on the drain.

With the replica at 0.75 the stage lost 0.05 of gain at `tt` (0.62), so the replica stays at 0.85 (see the bias generator note on the replica ratio).

Not kept as the final state, since the gain at `fast_cold` is below 0.65 and the delay misses at every corner.
