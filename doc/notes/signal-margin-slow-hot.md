# Line: saturation margin under signal at slow_hot

The new `signal_margin` row failed at `slow_hot` in the CI run of commit 80c6eb5 (schematic, `startup` bench). Under two -10 dBm tones at 1.95 and 2.05 GHz the least Vds - Vdsat over the line and the input buffer was -0.037 V, on the stage 1 follower sink (MSP). The stage 1 tail (MTP) reached -0.026 V and the stage 2 sink -0.005 V. At the other corners the row is met, with 0.028 V at `slow_cold` (tail), 0.050 V at `tt` and 0.110 V at `fast_cold`. Under one 0 dBm tone the least margin is -0.063 V at `slow_hot` and -0.005 V at `slow_cold`, both on the stage 1 tail.

## Cause
At `slow_hot` the follower sinks keep only 0.016 V of margin at rest and the tails 0.055 V. The follower output sits one NMOS Vgs below the core drain, and the follower's body at vss adds about 0.1 V of body effect to that Vgs when Vth is at its highest. Stage 1 is driven single-ended, so its tail node carries half the input signal as common mode, and its follower output carries the largest swing of the line.

## Fix
Not fixed yet, and the row stands in `signoff/pending`. The candidates all trade against the group delay, which is already above its window:
- A follower in an isolated p-well with its body on its source gives the sink about 0.1 V more, but allpass attempt 2 measured 3.5 ps more stage delay from the well junction.
- Sinks and tails with twice the W/L at the same current (the reference devices in `biasgen` scaled with them) lower Vdsat by up to 30 %, but add drain capacitance at the follower output if W grows.
- A lower drain common mode gives the follower and sink room but takes it from the pair.

## Second cut

With the phase splitter, the flipped-voltage followers and the extracted line, the least margin under two -10 dBm tones is -0.030 V at `slow_hot`, -0.020 V at `slow_cold`, -0.00004 V at `tt` and +0.027 V at `fast_cold` (whole sign-off run of commit e09e925). Stage 1's follower shunt device (`MSP`) sets it at every corner: it rests only 16 to 35 mV above its saturation voltage at the slow corners, because the follower output sits at 0.24 to 0.30 V. Under one 0 dBm tone the margin is -0.067 V at `slow_hot`. The row stays pending; a higher follower output level costs the stage its input headroom, which the second cut did not rebalance.

## Third cut

With the third cut of the stage (extracted line, whole sign-off run of commit 6ae36a5) the least margin is -0.027 V at `slow_hot`, -0.018 V at `slow_cold`, +0.001 V at `tt` and +0.028 V at `fast_cold`, still on stage 1's `MSP`.

A third attempt (`allpass-follower-attempt-3.md`) raised the follower output level from `biasgen` by lengthening `RFB`, which moves margin from the follower's input device to its shunt at no current. It reached +0.005 V at `slow_hot` in the `startup` bench, but the input device then keeps only +0.007 V at `fast_cold` (our own deck, codes set by hand), the usable window of `RFB` is about 48.5 to 51 µm, and the stage gain falls by 0.002, so we did not keep it. Holding both devices of the flipped-voltage follower in saturation over the corners needs more headroom than its present output level leaves, which is a change of follower, not of bias.

