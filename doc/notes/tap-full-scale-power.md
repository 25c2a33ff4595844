# Tap full scale against the power row

The second-cut tap takes 2.39 mA per unit of scale at `tt` (tap testbench, 4.58 mA at scale 1.9, 40 µA of it its own bias). In the whole canceller the cores, buffers, input splitter and bias generator take about 16.2 mA at `tt`, so the power row (36 mW at 1.2 V, 30 mA) leaves the four taps about 13.8 mA, a scale of 5.7 in all.

The line hands each tap less signal than the one before: with the extracted line the stages give about 0.57 gate to gate, so the levels at the tap inputs are about 0.77, 0.44, 0.25 and 0.14 per volt at `rfin`. Sizing every tap for the same full scale (scales 0.56, 0.86, 1.51 and 2.65) gives 1.37 to 1.41 mS at `tt` (whole canceller, `gm`, delay line extracted), against the 2 mS of the specification.

For 2 mS at `slow_hot` every tap would need about 1.5 to 2 times its current, which is 7 to 14 mA more than the power row allows. The earlier attempts on the tap itself (current per mS, input capacitance) are in `tap-attempt-1.md` to `tap-attempt-4.md` and `tap-cut2-attempt-1.md` to `tap-cut2-attempt-4.md`; the stage gain that sets the levels is in `allpass-cut2-attempt-1.md` to `allpass-cut2-attempt-5.md`. The row is carried as missed with its best figure.
