# Tap attempt 3: noise per mS

The tails are the largest noise source (11.7 pA/rtHz of 18.6 at `tt` in attempt 1), then the pairs and the isum switches.

## Longer tails

We doubled the tail length to 1 um and its width to 6.35 um per unit, so that W/L and the nominal current stay the same. Schematic, `tt`, scale 1.9:

| Figure | Attempt 1 | Tail L = 1 um |
|---|---|---|
| Full scale (mS) | 5.59 | 5.81 |
| Supply current (mA) | 3.54 | 3.85 |
| Noise (pA/rtHz) | 18.6 | 21.4 |
| Common-mode transadmittance (mS) | 2.9 | 5.5 |

The tail no longer mirrors the L = 0.5 um reference on vbp, so the current rose by 9 %. The tail drain capacitance doubled as well, which nearly doubled the common-mode current. We did not separate the causes of the higher noise. This is not kept.

A degeneration resistor in each tail source would hold the current, but the tail has only 31 mV above Vdsat at `slow_hot`, so there is no room for its drop. A tail cascode fails on the same margin. Neither was simulated.

## Degeneration and switches

The noise per mS falls as T falls, because more of the pair's and the tail's own noise then circulates through the other side. At `tt` with the attempt 1 pair, R_S of 8 um gave 6.27 mS at 18.7 pA/rtHz (3.0 pA/rtHz per mS) and R_S of 16 um gave 5.05 mS at 18.5 pA/rtHz (3.7 per mS), against 3.3 per mS for 12 um. Attempt 2 already lowers T, so nothing further is taken here.

The isum switch noise reaches the output through the capacitance on the pair drain, so it scales with the switch and drain junction widths. In attempt 2, widening the switches from 1.6 to 2.4 um per unit raises it from 6.7 to 7.5 pA/rtHz at `tt`, which is the price of the pair margin.

With attempt 2 the noise at +63 is 3.2 pA/rtHz per mS at `tt` (18.3 pA/rtHz) and 3.9 per mS at `slow_hot` (19.4 pA/rtHz). Four taps at this density will still exceed the 22 pA/rtHz that the budget allows for the taps' own noise.
