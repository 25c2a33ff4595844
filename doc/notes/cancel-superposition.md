# Cancellation: bit weights do not add up at the fitted codes

## What failed

With codes fitted from the bit weights, the AC prediction at `tt` was 49.8 dB and the single-tone transients read 27.3 dB at every tone. The tone amplitude after the code switch was steady, so nothing was still settling.

## Cause

Each bit weight is measured with that bit alone, when the taps put little DC current into `isum`. At the fitted codes (-6, 58, -2, 63) the taps source about 3.4 mA, `isum` rises to about 0.17 V, and every tap stack loses some of its margin and gain. The sum of the bit weights then misses the real response by a few percent, which is enough to stop the cancellation near 27 dB.

## Fix

The bench measures the AC response at the fitted codes themselves, takes what the bit weights missed as part of the leakage, and fits again, for up to three rounds. It keeps the codes with the best measured response. At `tt` the codes moved to (-6, 56, 1, 63), the AC check read 53.7 dB and the transient 39.6 dB at the worst tone (schematic, `signoff sim ... cancel --corner tt`). At `slow_hot` the same procedure reached only 18.1 dB, because tap 3 is at full scale there.
