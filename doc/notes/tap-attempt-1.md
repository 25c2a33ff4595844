# Tap attempt 1: first cut

The first cut is described in the gate-load and headroom notes. We reran it in the block testbench as the reference for the later attempts, with the single-ended drive added (inp driven, inn at AC ground, as at tap 0). All figures are from the schematic at scale 1.9, full scale is per sign, and noise is at +63.

| Corner | Full scale (mS) | Cin per port (fF) | Noise (pA/rtHz) | Single-ended ratio | Single-ended angle (deg) |
|---|---|---|---|---|---|
| tt | 5.59 | 401 | 18.6 | 0.76 | -25.9 |
| slow_hot | 4.92 | 399 | 19.7 | 0.70 | -29.6 |

This gives 0.014 mS per fF of input capacitance at `tt`. At `tt` the noise is split as follows: tails 11.7, pairs 10.1, isum switches 7.7, R_S 5.4 and the decode pull-downs 3.6 pA/rtHz (added in power over both sides).

The single-ended asymmetry comes from a common-mode transadmittance of 2.9 mS per drain at `tt`. The input common mode moves both sources, and the current into the source capacitance (pair well estimate about 144 fF and tail drain about 105 fF per side) leaves through the drains, including the one that reaches isum.
