# Canceller's own admittance at isum

The `gm` bench now measures the canceller's own admittance at `isum` by injecting a current there with `rfin` quiet, at code zero and every full-scale state on the whole canceller, and at every code of each lone tap added to the whole canceller's code-zero figure.

| Cut | Worst (mS) | Worst (fF) | Code zero (fF) | Source |
|---|---|---|---|---|
| first cut | 13.2 | 1052 | 997 | `gm`, `tt`, schematic line |
| second-cut tap | 3.85 | 306 | 284 | `gm`, `tt`, extracted line |
| cascodes with forward body bias (attempt 3, not kept) | 2.75 | 218 | 184 | `gm`, `tt`, extracted line |

The cascodes took the steering switches off `isum` and cut the load by more than three, but each tap still puts about 12.5 fF per mS of gate transadmittance on `isum`, plus 60 fF of wire. The project row asks for 2.5 mS (about 200 fF). The cascode width is set by the pair's margin at `slow_hot` and its gate sits at vss, so a narrower cascode costs the pair its saturation (`tap-cut2-attempt-1.md`, `tap-cut2-attempt-3.md`). The row stays pending.

A third attempt (`tap-isum-attempt-3.md`) narrowed the slice cascodes to 0.4 µm per unit and forward-biased their shared well about 0.55 V below their sources, which lowers their threshold by about 90 mV. The canceller then reads 2.75 mS at `tt`, still above the row, while the pair keeps only 5 mV of margin at `slow_hot`, the cascode 14 mV at `fast_cold` and -64 mV at the crossed ff 1.14 V 85 C corner, and the well conducts 0.2 µA per large slice at 85 C. We did not keep it, because it trades the saturation of every tap at the corners for a row that it still misses.

The tap testbench reads its own load with `isum` at its own DC level (about 0.1 V at full scale), while the canceller's `isum` rests at up to 0.34 V with every tap at full scale. At 0.34 V the same cell reads 11 to 26 fF more. The `gm` bench, which judges the row, measures at the canceller's own level at every state.
