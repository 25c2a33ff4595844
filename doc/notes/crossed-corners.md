# Crossed corners

We ran each block's own testbench once, outside CI, where process, supply, temperature and passives part ways (`make crossed`, configuration `benches/crossed/crossed.toml`, schematic cells of the second cut, before the third cut of the stage). The locked corners are unchanged.

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| `fast_hot_low` | ff | 1.14 | 85 | typical |
| `slow_bcs` | ss | 1.14 | -20 | bcs |
| `fast_wcs` | ff | 1.26 | -20 | wcs |

## What failed

| Block | Figure | fast_hot_low | slow_bcs | fast_wcs | Own target |
|---|---|---|---|---|---|
| `allpass` | gate to gate at the tuned code | 0.589 | 0.731 | 0.637 | at least 0.65 |
| `allpass` | tuned code | 5 | 10 | 4 | 4 to 11 |
| `allpass` | ωτ at code 15 | 1.91 | 1.34 | 2.22 | at least 1.47 |
| `allpass` | stage delay at the tuned code (ps) | 99.1 | 99.2 | 95.2 | 72 to 88 |
| `tap` | cascode margin at `isum` = 0.34 V (mV) | -28.7 | 186 | 58 | at least 0 |
| `biasgen` | replica's held ratio | 0.84 | 1.06 | 0.87 | about 0.96 |

- At `fast_hot_low` the replica holds g·R_L lower (0.76 against 0.87 at `tt`), because fast devices at 85 C and low supply leave the replica's divider reference low. The stage loses gain with it. At `fast_wcs` high-R loads on fast devices do the same, less strongly.
- At `slow_bcs` low-C passives shift the whole bank down, so the tuned code moves up to 10 and code 15 no longer reaches ωτ = 1.47. The tune range of the locked corners does not cover low C on slow devices.
- At `fast_hot_low` the tap's cascode leaves saturation with every tap at full scale, because its gate sits at vss and a fast device at 85 C and 1.14 V has little Vds to spare once `isum` rises by 0.34 V.
- `inbuf` held at every crossed corner: gain_diff 0.770 to 0.832, IIP3 16.6 to 17.6 dBm, S11 -17.0 to -27.5 dB. `biasgen` settled (0.03 % at worst) and its loop kept 104.8 to 113.2 degrees of margin.

None of these cases is mended in this cut. They stand in the pending list under project keys until the stage's gain and bank and the tap's cascode bias are reworked, and the crossed corners then become rows of a project configuration.

## Third cut of the stage

We ran the stage's own testbench again at the three crossed corners on the third cut (fixed C_F of 21 fF, the drawn loads as wire-load estimates), with `signoff sim benches/crossed/crossed.toml allpass_block --corner fast_hot_low,slow_bcs,fast_wcs`. The tap, `inbuf` and `biasgen` did not change, so their figures above still stand.

| Figure | fast_hot_low | slow_bcs | fast_wcs | Own target |
|---|---|---|---|---|
| gate to gate at the tuned code | 0.460 | 0.620 | 0.481 | at least 0.65 |
| tuned code | 6 | 10 | 4 | 4 to 11 |
| core ωτ at code 0 | 0.52 | 0.41 | 0.58 | at most 0.76 |
| core ωτ at code 15 | 1.88 | 1.29 | 2.18 | at least 1.47 |
| stage delay at the tuned code (ps) | 102.3 | 101.5 | 93.3 | 72 to 88 |
| follower gain | 0.880 | 0.958 | 0.916 | |
| C_F, C_p (fF) | 147, 181 | 198, 166 | 121, 195 | |

The stage loses about 0.1 of gain at every crossed corner against the second cut, which is the drawn load on the core drain that the schematic now carries. The bank still misses the top of its range at `slow_bcs`, by a little more than before, because the smaller fixed C_F moves the whole bank down. The tuned code stays within 4 to 11 at all three corners. These cases stay listed under the same project keys.

