# All-pass stage: attempt 3, stronger lead across R_S

We varied the capacitor across R_S (`CS`, 300 fF in the first cut) with the real tap load in place. Figures are from the schematic at `tt`, at the code with the largest delay.

| CS | Stage 1, 2, 3 delay (ps) | ωτ code 0 | ωτ code 15 | Gain gate to gate |
|---|---|---|---|---|
| 150 fF | 97.5, 97.9, 106.0 | 0.72 | 2.80 | 0.46 |
| 300 fF | 94.7, 94.9, 103.0 | 0.65 | 2.51 | 0.44 |
| 600 fF | 95.7, 95.8, 105.2 | 0.62 | 2.16 | 0.46 |
| 1.2 pF | 99.1, 99.1, 110.9 | 0.64 | 1.96 | 0.51 |

The lead from CS can take only a few ps off, because its pole sits only a factor of 1 + g_m·R_S/2 above its zero. Above 300 fF its zero falls below 2 GHz and the lead turns into added delay, while the core gain rises.

We also spread the core's zero and pole apart by cutting the fixed C_F to 15 fF and adding 120 fF from each drain to vss. The peak fell only to 93.3, 93.6 and 98.1 ps and the gain dropped to 0.36.

Not kept. CS stays at 300 fF.
