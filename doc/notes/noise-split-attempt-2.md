# Noise, split attempt 2: tap current moved toward the early taps

The line noise reaches each tap through the loss of every stage before it, so tap 3 carries the most line noise per mS. We moved tap current from taps 2 and 3 to taps 0 and 1 at about the same total (scales 0.75, 1.05, 1.45 and 2.2 against 0.56, 0.86, 1.51 and 2.65).

Whole canceller, delay line extracted, `slow_hot`:

| Split | Noise, worst pattern (pA/√Hz) | Noise, all positive (pA/√Hz) | Tap full scale (mS) |
|---|---|---|---|
| attempt 2 | 53.1 | 49.9 | 0.92 (tap 3) to 1.43 (tap 0) |

The noise falls by about the share that tap 3 gives up, and tap 3's full scale falls with it, so the late taps reach less of the channel. The row is still missed by half again. Not kept.
