# Own admittance at isum, attempt 3: forward body bias on the slice cascodes

The cascode width is set by the pair margin at `slow_hot`, because the cascode gate sits at vss and its source can rest no lower than one Vsg above ground (Tap second cut, attempts 1 and 3). We lowered that Vsg by forward body bias, so that a narrower cascode rests at about the same source level.

Every slice cascode went from 0.9 to 0.4 µm per unit, and the six cascode bodies moved from their own sources to one shared node, `cwell`. A second 20 µA copy of `vbp` (PMOS 4 µm / 0.5 µm) feeds an rppd of 0.5 µm by 15 µm to vss, which holds `cwell` at 0.15 to 0.18 V. A 30 µm by 30 µm MIM capacitor to vss keeps the node quiet at 2 GHz. The cascode well estimate (0.5 fF per unit at 0.9 µm) was scaled to the new width and moved from the source nodes to `cwell`, so the well capacitance never reaches `isum`. The well branch takes 20 µA from vdd in every tap, about 0.1 mW for the four taps. The ports stay as they are, and the rest of the cell is the second cut.

| Corner | `cwell` (V) | Source-well forward bias, slice 5 (V) | Cascode Vth, slice 5 (V) | Junction current, slice 5 (nA) |
|---|---|---|---|---|
| tt | 0.161 | 0.54 | 0.34 (0.43 on main) | 1.8 |
| slow_hot | 0.180 | 0.56 | 0.37 (0.46) | 203 |
| slow_cold | 0.174 | 0.59 | 0.44 (0.52) | 0.1 |
| fast_cold | 0.146 | 0.51 | 0.31 (0.40) | 0.01 |

The table is taken at full scale with `isum` at 0.34 V. The fixed well level gives the most forward bias at the cold corners, where the junction current is negligible. At `slow_hot` the junction of the 32-unit slice passes 0.2 µA, against the 20 µA that sets the well.

## Result

Schematic, tap block testbench, scale 1.9, `degen` = 1. The attempt was drawn in the schematic and run with `signoff sim ... tap_block` at every corner. The cell on main was run the same way.

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Gate transadmittance, each sign (mS) | 6.46 (6.59) | 4.94 (5.17) | 5.67 (5.88) | 7.89 (7.94) |
| Phase (deg) | -34.4 (-35.9) | -39.2 (-40.4) | -36.5 (-37.5) | -29.7 (-31.7) |
| isum, worst state (fF) | 56.3 (82.6) | 55.1 (80.0) | 54.1 (80.2) | 56.8 (85.0) |
| isum, code 0 (fF) | 38.1 (72.3) | 39.5 (73.9) | 39.3 (72.6) | 37.0 (71.0) |
| Supply current (mA) | 4.58 (4.58) | 4.14 (4.14) | 3.96 (3.95) | 5.05 (5.04) |
| mA per mS | 0.710 (0.695) | 0.837 (0.800) | 0.698 (0.673) | 0.640 (0.634) |
| Noise over 4kT.G | 2.45 (2.54) | 2.71 (2.81) | 2.57 (2.68) | 2.31 (2.39) |
| Non-monotonic steps | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Phase spread, codes 8 to 63 (deg) | 3.0 (2.8) | 3.5 (3.3) | 3.4 (3.1) | 2.5 (2.3) |
| Pair margin, slice 5 (mV) | 112 (127) | 5 (23) | 34 (46) | 225 (235) |
| Cascode margin, slice 5 (mV) | 47 (87) | 72 (108) | 144 (186) | 14 (59) |

The figures of the cell on main are in parentheses. The margins are Vds - Vdsat with `isum` at 0.34 V and every slice at full scale.

The `isum` load falls by about a third, to 54 to 57 fF, against the 48 fF that the project row needs at scale 1.9. The attempt misses the row. It also costs 2 to 5 % of the transadmittance per mA, most of the pair margin at `slow_hot`, and most of the cascode margin at `fast_cold`, so it was not kept. The cell on main is unchanged.

## Width and well level

We swept the cascode width, the well level and the steering switch width at `slow_hot` before the point above was chosen. Schematic netlist edited by script, tap block testbench, scale 1.9:

| Cascode per unit (µm) | `cwell` (V) | Steering switch per unit (µm) | Gate (mS) | isum (fF) | mA per mS | Pair margin (mV) |
|---|---|---|---|---|---|---|
| 0.9, body on source | | 1.5 | 5.17 | 80.0 | 0.800 | 23 |
| 0.5 | 0.33 | 1.5 | 5.04 | 63.2 | 0.821 | 8 |
| 0.45 | 0.18 | 1.5 | 5.11 | 59.6 | 0.812 | 16 |
| 0.4 | 0.26 | 1.5 | 4.81 | 54.8 | 0.857 | -4 |
| 0.4 | 0.18 | 1.5 | 4.94 | 55.1 | 0.837 | 5 |
| 0.35 | 0.18 | 1.5 | 4.72 | 50.5 | 0.872 | -8 |
| 0.5 | 0.33 | 3.0 | 4.50 | 66.9 | 0.929 | 37 |
| 0.4 | 0.33 | 3.0 | 4.14 | 57.1 | 1.00 | 11 |

A diode-connected NMOS (4 µm / 0.13 µm at 20 µA) held the well at 0.51 V, which gave only 0.25 V of forward bias. The resistor sets a lower level that does not follow the NMOS threshold.

Doubled steering switches halve their drop, from about 72 to 38 mV, and give back the pair margin. Their drains sit on the cascode source, though, so the transadmittance falls by about 11 % and the `isum` load rises by 4 fF. Giving back the switch headroom is therefore no route to a narrower cascode.

## Whole canceller

The attempt was also run in the `gm` bench at `tt` (delay line extracted, the other cells as schematics), and the cell on main was run again beside it.

| Figure | Attempt | Cell on main |
|---|---|---|
| Own admittance at `isum`, worst state (mS) | 2.75 | 3.85 |
| Same, as capacitance (fF) | 218 | 306 |
| Code 0 (fF) | 184 | 284 |
| Tap full scale, least to most (mS) | 1.359 to 1.445 | 1.367 to 1.407 |
| Non-monotonic steps | 0 | 0 |

The row asks for at most 2.5 mS, so it is still missed by 0.25 mS (about 20 fF). The other corners were not run in `gm`.

## Why it misses

- The forward bias buys about 90 mV of threshold at 0.56 V, which pays for a cascode of 0.4 µm but not 0.3 µm. More forward bias at 85 C raises the junction current by a decade for every 70 mV or so and turns on the vertical PNP from the cascode source to the substrate.
- The narrow cascode runs at a higher density, and at full scale it adds 15 to 20 fF over code 0, where the cell on main adds 6 to 14 fF. The intrinsic gate-drain charge of the conducting cascode (about 0.15 fF per µm at the density of slice 5, `slow_hot`) accounts for about half of that, and the rest was not broken down. Code 0 alone reads 37 to 39 fF.
- The drain junction now faces a well at about 0.17 V instead of the cascode source at about 0.7 V. With `isum` at 0.34 V in the canceller that junction is slightly forward biased and carries more capacitance per µm.
- The cascode overdrive rises with the lower threshold, so at `fast_cold` the cascode keeps only 14 mV with `isum` at 0.34 V. At the crossed corner `fast_hot_low` (ff, 1.14 V, 85 C, typical passives; Crossed corners, What failed) the cascode margin falls from -29 mV on main to -64 mV.

## The load at isum = 0.34 V

The block testbench reads the `isum` load at its own DC level, about 0.1 V at full scale, while its margins are taken with `isum` at 0.34 V. With the return raised to 0.34 V (scratch copy of the block testbench), the full-scale load of the cell on main reads 102, 95, 91 and 110 fF at `tt`, `slow_hot`, `slow_cold` and `fast_cold`, and code 0 reads 76 to 86 fF. The attempt reads 77, 72, 65 and 83 fF at full scale and 42 to 54 fF at code 0. The tap load thus depends on the DC level at `isum` by 11 to 26 fF, and a block target such as 48 fF should name the level at which it holds. The `gm` bench remains the measure of the row.
