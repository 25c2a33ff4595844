# Tap second cut, attempt 1: slice cascodes on the first-cut bias

Each binary slice got one PMOS cascode between its steering switches and `isum`, so `isum` sees six cascode drains and no switch. The steering switches moved behind the cascode (pair drain to cascode source, or pair drain to vss). The cascode gate is at vss and its body at its own source. Tails, pair and gate bias stayed as in the first cut (tails mirrored from `vbp` at L = 0.5 µm, pair gates on `vbg`, which sits 0.31 V plus a replica Vsg below vdd).

All figures are from the schematic in the tap block testbench at scale 1.9, with the margins taken at `isum` = 0.34 V on the 32-unit slice. The first cut in the same testbench at `tt` reads 5.70 mS at -38 deg, 323 fF at `isum` at full scale (285 fF at code 0) and a noise ratio of 3.5.

| Cascode per unit (µm) | Switch per unit (µm) | Corner | Gate (mS) | Phase (deg) | isum (fF) | Pair margin (mV) | Cascode margin (mV) |
|---|---|---|---|---|---|---|---|
| 2.0 | 2.4 | tt | 4.67 | -54.5 | 150 | 78 | 38 |
| 1.0 | 2.4 | tt | 4.15 | -55.8 | 94 | 32 | 68 |
| 0.5 | 2.4 | tt | 3.33 | -60.7 | 59 | -37 | 104 |
| 1.0 | 2.4 | slow_cold | 3.50 | -57.3 | 91 | -69 | 174 |
| 1.5 | 2.4 | slow_cold | 4.01 | -55.0 | 120 | -45 | 158 |
| 2.5 | 4.0 | slow_cold | 4.17 | -58.1 | 183 | -2 | 140 |
| 4.0 | 4.0 | slow_cold | 4.47 | -60.0 | 278 | 15 | 125 |

## Cause

With its gate at vss the cascode source rests one cascode Vsg above ground, and the pair drain sits a switch drop above that. The pair source is held 0.31 V below vdd by the `vbt` replica, so the stack needs vdd at least the tail drop, the pair Vdsat, the switch drop and the cascode Vth plus overdrive. At `slow_cold` the cascode Vth alone is about 0.52 V, and only a cascode at low current density (wide, so heavy on `isum`) leaves the pair in saturation. The cascode itself keeps 125 to 175 mV of spare margin there, which cannot be used because its gate cannot go below vss.

The cascode source node and the pair drain also carry the switch junctions and well estimates, and together with the switch resistance and the cascode 1/gm they cost about 15 deg and 20 % of the gate transadmittance.

Not kept. Attempt 2 lowers the tail drop so that the pair drain can sit higher.
