# All-pass stage: trim noise

## What failed
The trim devices (MCP, MCN, 8u/0.5u) add 20 to 31 % of R_L's own noise power at the differential core drains at 2 GHz in the block testbench (`trim_noise_ratio`), and 7 % at fast_cold. With the bias generator's lines the figure is 29 to 32 % at every corner. We tried a longer trim to bring it down, and that broke the loop at slow_hot.

## Cause
The trim current is not a free choice. With vcm, R_L and the tails fixed, each trim carries the tail current minus (vdd - vcm)/R_L. That is 9 to 90 µA with the testbench sources and 71 to 99 µA with the bias generator, and the trim's drain noise follows its gm at that current.

An 8u/1u trim keeps the drain capacitance, but it lowered the ratio only from 0.31 to 0.29 and raised its Vsg by about 0.1 V. The output sink MOT then left saturation at slow_hot, and the loop gain there fell to 1.3 dB.

## Fix
We kept the 8u/0.5u trim, so the drain load and the stage delay are those of the first cut. The CMFB amplifier drives both trims together and adds less than 1e-6 of R_L's noise to the differential drains. A lower ratio needs a smaller trim current, which is set by the ratio of the bias generator's vcm resistor to the core tail.
