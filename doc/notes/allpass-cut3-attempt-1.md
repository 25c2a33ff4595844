# All-pass stage, third cut: attempt 1, fixed C_F halved

On the extracted line ωτ at code 0 read 0.80 to 0.85 at `tt` (limit 0.76), because the drawn wires add to both sides of the time constant. The gate-drain coupling of the wires (about 8 fF) adds to C_F and the 85 fF of wire on the drain adds to C_p. We halved the fixed C_F from 63 fF to 31.5 fF (4.583 µm a side) and left the bank, R_L and the replica as they were. The layout is the third-cut drawing with the pair over C_F and the spaced gate and drain tracks.

Figures are from the whole canceller (`gd` bench, extracted line):

| Figure | `tt` | `slow_hot` |
|---|---|---|
| tuned code | 6 | 4 |
| stage gain | 0.557 to 0.564 | 0.559 to 0.567 |
| stage delay (ps) | 91.5 to 99.9 | 93.4 to 104.3 |
| ωτ at code 0 | 0.66 to 0.70 | 0.75 to 0.81 |
| ωτ at code 15 | 1.93 to 2.21 | 2.44 to 3.00 |
| tap delay step (ps) | 84.5 to 97.2 | 86.3 to 103.1 |

The tune row at code 0 is met at `tt` and missed at `slow_hot` by 0.055, where the poly resistors are high and τ is 16 % above `tt`. The gain fell by 0.014 against the same drawing with 63 fF, because the tuned code rose by two and the bank's on segments bring their own drain load. The stage delay did not move. DRC and LVS are clean.
