# Noise, split attempt 3: every tap at 70 % of its current

To see how far the taps alone can move the noise, we cut every tap's scale to 70 % (0.39, 0.60, 1.06 and 1.86) and left the freed current unused.

Whole canceller, delay line extracted, `slow_hot`:

| Split | Noise, worst pattern (pA/√Hz) | Noise, all positive (pA/√Hz) | Tap full scale (mS) | Power at `slow_hot` (mW) |
|---|---|---|---|---|
| attempt 3 | 43.2 | 41.2 | 0.73 to 0.77 | 26.3 |

The noise is still 43 pA/√Hz with the taps at 0.75 mS, so it scales nearly with full scale: about 57 pA/√Hz per mS of full scale, line and taps together. At the specification's 2 mS per tap this points to more than 100 pA/√Hz.

The freed current (about 4 mA at `tt`) was not given to the cores. The cores hold g·R_L at the all-pass ratio with C_F and C_p fixed by τ, so a core at more current needs a lower R_L and a larger C_F and C_p in the same ratio, which is a new cut of the stage and its drawing. The budget puts the gain from all of the spare current in the cores at well under the factor of three that the row needs (see `make budget`, OUT OF REACH). We therefore carry the noise row as out of reach for this architecture within 36 mW, with its best figure, the one of attempt 1 at full scale.
