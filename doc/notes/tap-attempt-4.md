# Tap attempt 4: single-ended sign asymmetry

With inn at AC ground, half of the drive is common mode. Both drains carry the common-mode current, and the one switched to isum adds it to the wanted current for either sign, so sign 0 and sign 1 are not opposite. The testbench prints the ratio of the two full-scale magnitudes and the angle between sign 0 and minus sign 1.

## Neutralization capacitors

We placed four MIM capacitors per slice, from each gate to each drain, of 0.96 fF per unit of scale each. The differential currents cancel in each drain and the common-mode currents add, which cancels a capacitive common-mode current of about 230 fF per side at scale 1.9. Schematic, `tt`, attempt 1 pair:

| Figure | Attempt 1 | With neutralization |
|---|---|---|
| Common-mode transadmittance (mS) | 2.90 | 1.96 |
| Single-ended ratio | 0.76 | 0.67 |
| Single-ended angle (deg) | -25.9 | +1.5 |
| Full scale (mS) | 5.59 | 5.05 |
| Cin per port (fF) | 401 | 573 |

The source node lags the gate at 2 GHz, so a capacitor cancels only part of the common-mode current, and it loads the gates by the full 230 fF. This is not kept.

## Tail impedance

The source capacitance is mostly the pair well estimate and the tail drain. A cascode or a shorter tail would cut the tail part, but the first has no headroom and the second no longer mirrors vbp. Attempt 3 shows that a longer tail makes it worse.

## Result

With attempt 2 the asymmetry is unchanged in kind (schematic, scale 1.9):

| Corner | Ratio | Angle (deg) |
|---|---|---|
| tt | 0.78 | -30.2 |
| slow_hot | 0.73 | -34.2 |
| slow_cold | 0.78 | -29.7 |
| fast_cold | 0.82 | -26.7 |

The common-mode term is linear in the magnitude code, so each sign stays monotonic and the cancel bench, which measures bit weights in both signs, can fit it. The cost is full scale in the weaker sign at tap 0, and that remains open.
