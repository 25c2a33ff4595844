# biasgen, second cut: replica ratio and follower lines

The replica loop compares the replica's drain swing with its gate swing through the RX and RY dividers, so it holds the replica's g·R_L at RX1/RX2. The first cut held 1.22, a DC gain. The second cut scales the replica with the new core (pair 2.5 µm, R_L and R_S eight times the core's) and sets RX1/RX2 to 0.85. The biasgen testbench prints the ratio the loop actually holds at its operating point (`replica_ratio`): 0.961 at `tt` and 0.981 at `slow_hot`. The replica is driven with about 100 mV of gate difference, and the loop's 30 to 34 dB of DC gain and its input offset leave that much error.

The core is exactly all-pass when its g at 2 GHz over its drain conductance G equals C_F/(C_F + C_p) at the tuned code. Two things part the core from the replica. The core's g at 2 GHz is about 10 % above its DC value, because the tail's overlap and junction bypass R_S, and G is about 12 % above 1/R_L (trim device, CM sense resistors, follower coupling). We compared two dividers in the block testbench at `tt`, both with the DC-coupled follower of the fourth attempt:

| RX1/RX2 | Core g/G at 2 GHz | C_F/(C_F + C_p) at the tuned code | Core gain | Gate to gate | Gain at 1.75 and 2.25 GHz against 2 GHz (dB) |
|---|---|---|---|---|---|
| 0.85 | 0.84 | 0.74 | 0.79 | 0.67 | +0.12, -0.10 |
| 0.75 | 0.78 | 0.71 | 0.75 | 0.62 | +0.09, -0.08 |

A divider of 0.75 brings the zero to within 10 % of the pole and costs 0.05 of gain gate to gate, which takes the stage below 0.65. We keep 0.85. In the cell as handed back the core's g/G at 2 GHz is 0.78 to 0.89 against a C_F/(C_F + C_p) of 0.70 to 0.76, so the zero sits 4 % (`fast_cold`) to 23 % (`slow_hot`) above the pole at the tuned code, and the gain stays within 0.2 dB of its 2 GHz value across 1.75 to 2.25 GHz at every corner we ran. This is a departure from the all-pass ratio of the tuned code, and it is listed as open.

## Follower lines

The follower current sources take their gate from `vbf`, a PMOS diode at the same L as the sources (1 µm at 40 µA from an iref mirror), filtered by rhigh and a MIM capacitor to vdd. The follower gates are biased from `vbb`, made by a copy of the follower input device (0.52 µm, body on its source, at the follower's current density) at 20 µA from a PMOS mirror of the vbf diode, standing on a 20.5 kΩ rppd resistor. The follower output then sits at 0.24 to 0.30 V, where both follower devices saturate. The vbs and vbs3 lines of the first cut are gone.

## Results

Schematic, biasgen testbench:

| Figure | `tt` | `slow_hot` |
|---|---|---|
| replica_ratio | 0.961 | 0.981 |
| loop gain at DC (dB) | 34.5 | 30.1 |
| unity-gain frequency (kHz) | 269 | 186 |
| phase margin (deg) | 106.9 | 104.5 |
| start-up error, worst of both ramps (%) | 0.013 | 0.435 |
| supply (µA) | 511 | 541 |
| vbf, vbb (V) | 0.445, 0.950 | 0.342, 0.941 |

`slow_cold` and `fast_cold` were not run on this testbench.
