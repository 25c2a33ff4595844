# Bias generator: line filters too slow for the start-up row

## What failed

The whole-circuit start-up bench at `slow_cold` read 15 % against 5 %: 10 us after the supply ramp the supply current was 21.4 mA against 25.2 mA at the operating point, and vbp still sat 30 mV above its final value.

## Cause

The four line filters (150 kohm rhigh into 2 pF) also see the gates of every mirrored device. vbp alone carries about 2.4 mm of PMOS tail gate in the four taps, so its time constant came to several microseconds, and the ramp had not settled at 10 us.

## Fix

The filter resistors are now about 40 kohm (rhigh 0.5 um by 13.5 um). The corner stays below 1 MHz, so the reference noise at 2 GHz is still filtered. At `slow_cold` the start-up error fell to 0.08 %, and the replica loop's phase margin at `tt` went from 98.7 to 118 degrees (block bench, schematic).
