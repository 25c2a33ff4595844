# Tap second cut, attempt 4: PMOS tails for common mode

Attempt 2 raised the common-mode transadmittance to about 8.5 mS at `tt` because of its tail resistors. We put PMOS tails back, biased inside the tap so that their drop can be chosen, and in the first variant took the pair wells to vdd so that the source nodes carry no well capacitance. The pair gates still come from the local replica, now with a 0.2 V drop, and the steering switches went back to wells on their own sources.

Schematic, tap block testbench, scale 1.9, cascode 1.2 µm per unit:

| Tails | Corner | Gate (mS) | Common mode (mS) | Single-ended ratio | Noise over 4kT.G | isum (fF) | Pair margin (mV) |
|---|---|---|---|---|---|---|---|
| 3 µm per unit, L = 0.25 µm, local diode | tt | 5.73 | 3.46 | | 3.11 | 101 | 90 |
| 3 µm per unit, L = 0.25 µm, local diode | slow_hot | 4.43 | 2.87 | 0.51 | 3.48 | 97 | -22 |
| 3 µm per unit, L = 0.25 µm, local diode | slow_cold | 5.07 | 3.06 | 0.54 | 3.39 | 97 | -3 |
| 4 µm per unit, L = 0.5 µm, on `vbp`, 0.27 V drop, pair well on its source, cascode 1.5 µm | tt | 5.84 | 5.73 | | 3.25 | 115 | 161 |
| 4 µm per unit, L = 0.5 µm, on `vbp`, 0.27 V drop, pair well on its source, cascode 1.5 µm | slow_hot | 4.85 | 5.38 | | 3.47 | 114 | 44 |

The common mode falls to about 3 mS, but a PMOS tail needs more drop than the resistor, so the pair leaves saturation at `slow_hot` unless the cascode is widened again, and the noise ratio rises from 2.5 to 3.1 to 3.5. The single-ended sign ratio only reaches 0.5 (the first cut reads 0.78 in its own testbench), so a single-ended tap 0 would still lose much of one sign. Not kept. With either tail the single-ended drive of tap 0 should give way to a differential drive.
