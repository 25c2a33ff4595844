# All-pass stage, third cut: attempt 2, smaller tune bank

With the drawn loads ωτ at code 15 reads 2.1 at `tt`, well above the 1.47 it must reach, so the bank looked oversized. Every off segment costs its drain plate in series with the middle node (5 to 15 fF extracted) and the switch junction, so a smaller bank should lift the gain at the tuned code. We scaled every bank plate to 0.6 of its area (0.7746 of its side) and kept the switches. Figures are from the `gd` bench on the extracted line at `tt`:

| Fixed C_F (fF) | Bank area | Tuned code | Stage gain | ωτ at code 0 | ωτ at code 15 |
|---|---|---|---|---|---|
| 63 | 1.0 | 4 | 0.571 to 0.578 | 0.80 to 0.85 | 2.09 to 2.41 |
| 63 | 0.6 | 7 | 0.593 to 0.600 | 0.78 to 0.84 | 1.50 to 1.67 |
| 31.5 | 0.6 | 10 | 0.584 to 0.591 | 0.64 to 0.69 | 1.35 to 1.49 |

The smaller bank gives 0.02 to 0.03 of gain, which is the largest single step of this cut, but neither setting holds both tune rows even at `tt`. The ratio of ωτ at code 15 to code 0 must be at least 1.47/0.76 at every corner, and τ spreads by about +16 % (`slow_hot`) and -11 to -16 % (`fast_cold`) about `tt`, so the bank must give a ratio of about 2.7 at `tt`. The fixed part of the time constant is now mostly wire and device load, so the bank cannot shrink much. Banks of 0.85 and 0.866 of their side stopped the drawing script (no free place for a bottom plate, and a vss drop of the bank against a neighbour), so those sizes were not measured.
