# inbuf: noise of the phase splitter

The split-load stage is noisier than the first-cut follower. Its drain resistor and the channel noise of M1 reach the two outputs with opposite signs, so both appear in full in the differential drive. At 2 GHz and `tt` the differential output noise is 1.44 nV/rtHz for a differential gain of 0.80 (inbuf testbench, schematic), against 1.04 nV/rtHz for a gain of 0.78 at the follower output of the first cut in its own testbench.

| Source (`tt`) | Share of output noise power |
|---|---|
| M1 channel | 39 % |
| R_D | 29 % |
| R_A2 | 16 % |
| R_S | 8 % |
| 50 ohm source | 6 % |

## Effect on the noise row

We wired the new cell into a scratch copy of the top level (stage 1 and tap 0 on `buf` and `bufn`) and ran the `noise` testbench at `fast_cold`, the corner that sets the row. The same testbench on the first cut ran beside it. Schematic:

| Top level | Worst sign pattern (pA/rtHz) | All taps positive (pA/rtHz) |
|---|---|---|
| first cut | 34.51 | 32.29 |
| differential drive | 34.83 | 32.50 |

The row is still met on the schematic, with 0.17 pA/rtHz left. The noise at `isum` grows as the taps 1 to 3 approach their full scale, so the share of `inbuf` should be watched when the second cuts of the line and the taps come together. A lower R_D with more current is the remedy if it is needed.
