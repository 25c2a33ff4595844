# Canceller's own admittance at isum

The `gm` bench now measures the canceller's own admittance at `isum` by injecting a current there with `rfin` quiet, at code zero and every full-scale state on the whole canceller, and at every code of each lone tap added to the whole canceller's code-zero figure.

| Cut | Worst (mS) | Worst (fF) | Code zero (fF) | Source |
|---|---|---|---|---|
| first cut | 13.2 | 1052 | 997 | `gm`, `tt`, schematic line |
| second-cut tap | 3.85 | 306 | 284 | `gm`, `tt`, extracted line |

The cascodes took the steering switches off `isum` and cut the load by more than three, but each tap still puts about 12.5 fF per mS of gate transadmittance on `isum`, plus 60 fF of wire. The project row asks for 2.5 mS (about 200 fF). The cascode width is set by the pair's margin at `slow_hot` and its gate sits at vss, so a narrower cascode costs the pair its saturation (`tap-cut2-attempt-1.md`, `tap-cut2-attempt-3.md`). The row stays pending.
