# Noise, split attempt 1: taps sized for equal full scale within the power row

The taps are scaled so that every tap reaches the same full scale from `rfin` at `slow_hot`, with the tap current that the power row leaves (scales 0.56, 0.86, 1.51 and 2.65, tap 0 at three times the degeneration). The cores, buffers and bias take about 16.2 mA at `tt`, so the taps get about 13.3 mA.

Whole canceller, delay line extracted, schematic cells otherwise, `signoff sim` of `noise`, `gm` and `power`:

| Corner | Noise, worst pattern (pA/√Hz) | Noise, all positive (pA/√Hz) | Tap full scale (mS) | Power (mW) |
|---|---|---|---|---|
| `tt` | 61.1 | 58.1 | 1.37 to 1.41 | 35.34 |

The budget (`make budget`, block table of the same cells) puts the taps' own noise at about 2.5 to 2.8 times 4kT·G per mS and the line's noise at 4.6 to 6.1 nV/√Hz a stage, referred through the level at each stage's input to every tap it feeds. The line term dominates, as the second review found (stage 3's noise reaches tap 3 through the lowest level).

Not kept as a noise fix: the row stays missed by a factor near 1.75 at `tt`.
