# Tap headroom at the slow corners

The tap stack from vdd is the tail, the pair and the on switch, whose gate sits at vss. The switch source, and so the pair drain, rests one switch Vsg above ground, which leaves the tail and the pair about 0.45 V between them at 1.14 V.

## What failed

With the wells of the pair and the switches at vdd and a fixed vbg of 0.30 V, the block bench put the pair of the 32-unit slice at the edge of saturation at `tt` (25 mV above Vdsat) and its gain fell where the margin went. Moving vbg only traded the pair's margin for the tail's: at `slow_hot` the tail sat 13 mV above Vdsat when the pair had 76 mV.

## Cause

- The reverse body bias of the switches (well at vdd, source near 0.65 V) raised their Vsg by about 0.1 V, and the pair drain with it.
- A fixed vbg cannot follow the pair's Vsg over process and temperature, so one corner or the other starves.

## Fix

- The pair devices and both switches of each drain have their wells tied to their own sources. The well capacitance is carried as a wire-load estimate on the source and drain nodes of every slice.
- vbg follows a replica: vdd - 0.31 V - Vsg of an sg13_lv_pmos W=2u L=0.13u ng=2 (well at source) at 20 uA, at the pair's current density. The bench builds this line from ideal parts, and the bias generator must make vbt the same way.

With isum at 0.3 V and the pair and switches of the second attempt, the 32-unit slice on the isum side keeps these margins above Vdsat (schematic):

| Corner | Pair (mV) | Tail (mV) |
|---|---|---|
| tt | 149 | 71 |
| slow_hot | 43 | 31 |
| slow_cold | 36 | 74 |

The slow-corner margins are thin. Any extra drop (for example IR drop on vdd or a higher isum) must come out of the 0.31 V replica offset, not out of the switch.
