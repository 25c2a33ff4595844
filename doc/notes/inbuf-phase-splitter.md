# inbuf: split-load phase splitter

The second cut of `inbuf` drives stage 1 and tap 0 differentially. The rsil attenuator is kept as the 50 ohm input, and its tap node is AC-coupled into the gate of one NMOS (M1) with equal resistors in its drain and its source. The current that leaves the source through R_S returns through R_D, so the drain swings opposite to the source by the same amount as long as both nodes see the same load. The source is `out` and the drain is the new port `outn`.

```
 rfin ──[R_A1 15]──┬── tap ──||3p── gate ── M1 ── drain (outn) ── R_D 110 ── vdd
                 [R_A2 35]                      └─ source (out) ── R_S 110 ── vss
                   vss                vbias ──[20k]── gate
```

## Bias

The gate DC comes from a replica of the branch at 1/16 (M2 diode-connected between R_D x 16 and R_S x 16). M1 then sits with its gate at the level of its own drain, so its Vds equals its Vgs and keeps about Vth of margin over Vdsat at every corner. No bias line is needed, and the `vbp` port of the first cut is gone. The current is set by the supply: 2.81 mA at `tt`, 2.29 mA at `slow_hot`, 2.13 mA at `slow_cold` and 3.46 mA at `fast_cold` (inbuf block testbench, schematic, replica included). At `tt` this is the same as the first cut's follower (2.77 mA from the bias generator in the drive block testbench), so the power row does not move.

## Balance

Cgs and Cgd of M1 couple the gate into both outputs, and the Cgd current lands on the high-impedance drain. A 96 fF MIM capacitor (CBAL) on `out` offsets most of it. A larger CBAL evens the magnitudes but costs linearity at `out`, because the follower then carries more capacitive current.

## Ports

| Port | First cut | Second cut |
|---|---|---|
| `vdd`, `vss` | supplies | supplies |
| `rfin` | 50 ohm input, DC at vss | unchanged |
| `out` | follower output (`buf` at the top) | in-phase output, DC about 0.31 V at `tt` |
| `outn` | none | inverted output, DC about 0.89 V at `tt` |
| `vbp` | tail bias from `biasgen` | removed |

The top level must wire `xin vdd vss rfin buf bufn inbuf`, and stage 1 and tap 0 take `buf` on `inp` and `bufn` on `inn` (`xline ... buf bufn ...` and `xtap0 vdd vss buf bufn isum ...`). `bufn` needs the same 20 fF wire load as `buf`. Both inputs are AC-coupled inside stage 1 and the tap, so the two DC levels do not matter there.

## Results

Schematic, inbuf block testbench. Each output is loaded with what stage 1 and tap 0 present at 2 GHz in the drive block testbench (2.2 mS and 535 fF at code 9, `tt`, taken as noiseless) and 20 fF of wire.

| Corner | inbuf (mA) | gain | gain_n | gain_diff | phase_n (deg) | input (mS) | S11 (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.81 | 0.405 | 0.392 | 0.796 | -7.5 | 19.5 | -27.4 | 17.3 |
| slow_hot | 2.29 | 0.391 | 0.381 | 0.770 | -7.5 | 14.6 | -15.7 | 15.2 |
| slow_cold | 2.13 | 0.408 | 0.399 | 0.805 | -7.2 | 20.1 | -27.8 | 15.4 |
| fast_cold | 3.46 | 0.418 | 0.403 | 0.819 | -7.6 | 26.4 | -17.0 | 19.7 |

`gain_diff` is V(out) - V(outn) per volt at `rfin`, which replaces the 0.76 of the single-ended follower as the drive of every tap. `phase_n` is the angle of -V(outn) against V(out). The input match at `slow_hot` and `fast_cold` follows the rsil sheet resistance, as in the first cut. The differential output noise is 1.44 nV/rtHz at `tt` (see "inbuf: noise of the phase splitter").

## Drive block testbench

Schematic, with the first-cut `allpass` and `tap` as the real loads (stage 1 at its tuned code, tap 0 at +63 and scale 1.2, tap 1 at +63 for the stage 1 path), bias from `biasgen`.

| Corner | Tune code | gain_diff | phase_n (deg) | S11 (dB) | Tap 0 full scale, sign 0 / 1 (mS) | Sign angle (deg) | Stage 1 CM per diff. volt |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.794 | -9.5 | -27.4 | 2.80 / 2.71 | 2.0 | 0.029 |
| slow_hot | 7 | 0.771 | -9.4 | -15.8 | 2.31 / 2.22 | 2.5 | 0.027 |
| slow_cold | 8 | 0.803 | -9.2 | -27.8 | 2.67 / 2.59 | 2.0 | 0.028 |
| fast_cold | 11 | 0.817 | -9.4 | -17.0 | 3.34 / 3.25 | 1.7 | 0.028 |

| Corner | IIP3, tap 0 (dBm) | Fundamental (uA) | IM3 (uA) | IIP3, stage 1 path (dBm) | Least Vds - Vdsat, inbuf (V) | Least Vds - Vdsat, stage 1 (V) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | 9.88 | 272.1 | 2.80 | 11.15 | 0.230 | 0.102 | 21.79 |
| slow_hot | 8.60 | 252.7 | 3.49 | 9.88 | 0.213 | -0.025 | 20.25 |
| slow_cold | 8.83 | 253.7 | 3.32 | 9.45 | 0.304 | 0.079 | 18.33 |
| fast_cold | 11.08 | 278.6 | 2.18 | 12.38 | 0.243 | 0.155 | 23.81 |

The supply current at `tt` is 21.79 mA against 21.75 mA with the first-cut follower in the same testbench, so the canceller's power moves by about 0.05 mW. Both IIP3 rows miss +10 dBm at `slow_hot` and `slow_cold`, and the tap 0 path misses it at `tt` as well (IIP3 attempts 3 to 5).

## Saturation under signal

M1 keeps its drain at the level of its gate, so it has margin to spare. In the drive block testbench under two -10 dBm tones its least Vds - Vdsat is 0.213 V at `slow_hot` and 0.230 V or more at the other corners. In the `startup` testbench of a scratch top level with the differential wiring (`slow_hot`, schematic) it is 0.213 V under two -10 dBm tones and 0.091 V under one 0 dBm tone. The `signal_margin` row still fails there at -0.023 V, on the stage 1 follower sinks (MSP -0.023 V, MSN -0.017 V, and stage 2's MSN -0.001 V), against -0.037 V with the first cut. Under one 0 dBm tone the least margin is -0.044 V, on the same device. The sinks of `allpass` keep only 16 mV at rest at `slow_hot`, so the row needs the `allpass` second cut. The other corners were not run in the whole canceller.
