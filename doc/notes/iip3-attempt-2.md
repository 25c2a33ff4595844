# IIP3 attempt 2: longer inbuf follower

The inbuf follower (M1, W=600u, ng=120) drives about 0.5 pF at `buf` (stage 1 input with its bank, tap 0 and the wire). At 2 GHz the load current is a large part of the 2.5 mA bias, so the follower's Vsg moves with the signal. We lengthened M1 from 0.13 um to 0.2 um at the same width and current to cut its output conductance and short-channel distortion.

In a quick bench of the cell alone (`slow_cold`, 0.7 pF load) the follower went from 11.1 to 11.9 dBm. A narrower follower (W=300u) gave 11.7 dBm, and a wider one (W=1200u) 10.3 dBm. Both changes in width or length cost gain at `buf`, which every tap loses as full scale.

## Result

Whole canceller, `iip3` testbench deck, schematic:

| Corner | IIP3 (dBm) | Fundamental at isum (uA) | IM3 at `buf` (dBc) |
|---|---|---|---|
| `slow_cold`, attempt 1 | 9.73 | 44.0 | -47.1 |
| `slow_cold`, attempt 2 | 9.97 | 43.3 | -48.0 |

The row is still missed at `slow_cold` by 0.03 dB, and `slow_hot` was not run. The fundamental at isum fell by 0.14 dB, so the full scale of every tap falls by the same amount, and the taps 1 to 3 already miss their 2 mS row. The supply current does not change. This is not kept, and `cells/inbuf.sch` stays as it was.

Stage 1 makes most of the product, so a change in the follower alone can gain only a fraction of a dB.
