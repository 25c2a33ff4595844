# All-pass stage, third cut: wire-load estimates from the drawn line

The schematic of `allpass` now carries the loads of the third-cut drawing in place of the first estimates, so that the block testbench sees what the extracted line sees. Every value is the extracted capacitance of the net in stage 2 (Magic, `c` only), averaged over the two sides. The gate and drain values leave out their coupling to the stage's own signal nets (gate to drain about 8 fF, gate to input about 8.5 fF, drain to follower gate and tail about 7 fF), since those do not load the node to ground. The layout and LVS ignore these devices.

| Estimate | Net | Before (fF) | Now (fF) |
|---|---|---|---|
| `CPG` | gate | 10 | 63 |
| `CPD` | drain | 10 | 69 |
| `CPK` | follower gate | 12.45 | 37 |
| `CPS` | pair source | 5 | 40 |
| `CPF` | follower node | 3 | 30 |
| `CPO` and `CPW` | output | 35 | 38 |
| `CPI` | input | 25 | 46 |
| `CPX0` to `CPX3` | bank gate-side middle nodes | 0.5 | 6.4, 7.7, 10, 14.7 |
| `CPY0` to `CPY3` | bank drain-side middle nodes | 0.5 | 6, 7, 8.7, 11.8 |
| `CPWCM`, `CPWCT`, `CPWCA`, `CPWCB` | common-mode loop | 5, 3, 3, 5 | 32, 10, 31, 54 |
| `CPWCMO`, `CPWCMG` | loop ports | 5, 10 | 50, 39 |

The bias and tune lines keep their estimates, because their loads are set by the line's spines rather than by the stage.

## Block testbench

Figures are from the schematic with these estimates, run by `signoff sim` at each corner:

| Figure | `tt` | `slow_hot` | `slow_cold` | `fast_cold` |
|---|---|---|---|---|
| tuned code | 7 | 5 | 5 | 9 |
| core gain | 0.626 | 0.591 | 0.617 | 0.638 |
| core delay (ps) | 79.9 | 77.4 | 76.6 | 81.8 |
| follower gain | 0.937 | 0.957 | 0.978 | 0.920 |
| follower delay (ps) | 18.4 | 25.4 | 21.2 | 14.6 |
| follower load (fF) | 637 | 633 | 639 | 636 |
| gate to gate | 0.544 | 0.530 | 0.565 | 0.539 |
| stage delay (ps) | 99.0 | 103.5 | 98.4 | 97.1 |
| C_F, C_p (fF) | 161, 178 | 134, 193 | 135, 193 | 186, 167 |
| core ωτ at codes 0 and 15 | 0.49, 1.70 | 0.56, 2.04 | 0.55, 1.98 | 0.43, 1.43 |
| gain at 1.75 and 2.25 GHz against 2 GHz (dB) | +0.35, -0.30 | +0.43, -0.38 | +0.43, -0.37 | +0.25, -0.21 |
| CMFB phase margin (deg) | 83.4 | 83.4 | 81.6 | 85.4 |
| stage supply (mA) | 3.88 | 3.86 | 3.21 | 3.94 |

The block testbench now reads within 0.03 of gain and 2 ps of stage 2 in the `gd` bench on the extracted line. With the first estimates it read 0.667 at `tt`, which was 0.11 too high. C_p is 167 to 193 fF, against 70 fF with the first estimates and 50 fF in the plan.

Note that this testbench takes ωτ from the core phase alone, while the tune rows use the stage phase of the `gd` bench, which includes the follower's lag. At `fast_cold` the core reaches 1.43 at code 15 and the stage 1.56 to 1.72, so the row is met with little to spare. The follower takes 14.6 to 25.4 ps into its 637 fF load, which is the larger part of the stage-delay miss.
