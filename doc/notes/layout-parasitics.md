# Layout: extracted loads of the line against the wire-load estimates

The schematic of `allpass` carries `cparasitic` estimates of 10 fF on the gate and drain nodes, 3 to 12 fF on the follower nodes, 35 fF on the output and 0.5 fF on each middle node of the tune bank. The first drawn line put ten to thirteen times that on the gate and drain nodes and up to 53 fF on the bank nodes, and the stage-2 delay of the line bench rose from 78.5 ps to 95.6 ps at `tt` (bias generator before its last change). We then changed the floorplan in the steps below. Loads are the sums of the extracted capacitances on each net of stage 2 (Magic extraction, `c` only).

| Step | `gp` | `gn` | `dp` | `dn` | `o1p` | `o1n` | `xp3` | wiring (fF) |
|---|---|---|---|---|---|---|---|---|
| one capacitor row, every port at the left edge | 123 | 135 | 106 | 119 | 128 | 188 | 53 | 6 084 |
| input capacitors hung in pairs, n ports at the right edge | 104 | 118 | 97 | 106 | 132 | 101 | 41 | 5 562 |
| stages spaced by the cell height | 103 | 118 | 97 | 106 | 108 | 99 | 39 | 5 539 |
| follower group at the outer end of each side | 104 | 118 | 103 | 106 | 103 | 93 | 32 | 5 342 |
| signal tracks between quiet tracks | 105 | 101 | 110 | 107 | 108 | 94 | 26 | 4 986 |
| bank under its capacitors, own channel | 100 | 96 | 94 | 95 | 102 | 94 | 14 | 4 150 |
| signal tracks 0.24 µm wide at the same pitch | 91 | 91 | 87 | 89 | 99 | 93 | 14 | 3 992 |

- In the first line the stage pitch (120 µm) was shorter than the stage, so the hung input capacitors of one stage lay over the bank resistors of the next. DRC and LVS do not see this, and it showed only as coupling from `inp` to nets of stage 2.
- Before the quiet tracks were put between them, `gn` and `dn` lay on neighbouring tracks and coupled by 24 fF against 9 fF on the p side, which is a third of `C_F` added on one side only.
- Spacing every signal track by a further 1 µm made the loads larger (`o1p` 178 fF, `gp` 106 fF), because every stub to the channel grew longer. It was not kept.
- The loads that remain on `gp` and `dp` come mostly from the 200 µm tracks between the input capacitor, the bank and the centre, and from the two neighbouring tracks (about 17 fF each on `gp`).

## Final loads on stage 2

| Net | Estimate (fF) | Extracted p (fF) | Extracted n (fF) |
|---|---|---|---|
| `g` | 10 | 91.1 | 91.2 |
| `d` | 10 | 87.1 | 89.3 |
| `b` | 12.45 | 40.9 | 36.7 |
| `f` | 3 | 30.0 | 31.1 |
| `s` | 5 | 31.5 | 37.4 |
| `o1` (stage 1 output and stage 2 input) | 60 | 98.7 | 92.6 |
| bank middle nodes `x0` to `x3` | 0.5 | 6.4 to 13.9 | up to 15.2 |
| bank middle nodes `y0` to `y3` | 0.5 | 5.4 to 11.4 | up to 12.3 |

The extracted figures include the bottom-plate capacitance of the MIM capacitors to substrate as far as Magic reports it.

## Stage delay row

The line bench drives the line through 40 Ω a side, loads every output with 150 fF, and reads stage 2 from `o1` to `o2` at the code nearest 80 ps. Runs were made with `signoff sim` on the handed-back `allpass` and `biasgen`.

| Netlist | Corner | Code | Delay (ps) | Gain |
|---|---|---|---|---|
| extracted line | `tt` | 0 | 87.8 | 0.608 |
| extracted line | `slow_hot` | 15 | 92.1 | 0.571 |
| extracted line | `slow_cold` | 15 | 88.5 | 0.599 |
| extracted line | `fast_cold` | 0 | 82.3 | 0.586 |
| schematic with the estimates | `tt` | 1 | 81.8 | 0.738 |
| schematic with the estimates | `slow_hot` | 15 | 85.8 | 0.660 |

The row (72 to 88 ps) is met at `tt` and `fast_cold` and missed at `slow_hot` (by 4.1 ps) and `slow_cold` (by 0.5 ps). Because the bench takes its bias from the schematic of `biasgen`, which has no layout, sign-off counts the row as a schematic row. The drawn loads cost 6 to 6.3 ps and about 0.1 of gain against the estimates. The stage's own block testbench reads 94.7 to 99.8 ps from gate to gate on the schematic at its tuned code, a different measure from this row.

Three schematic runs at `tt`, with the bias generator as it stood before its last change (78.5 ps and gain 0.756 at code 0 with the estimates), show where the extra load costs most. We raised one group of wire loads at a time:

| Loads raised | Delay (ps) | Gain |
|---|---|---|
| `g` and `d` by 95 fF | 83.9 | 0.618 |
| `b`, `f`, `s` by about 32 fF and the output by 28 fF | 83.0 | 0.713 |
| bank middle nodes from 0.5 to 30 fF | 84.0 | 0.643 |

The gate and drain nodes and the bank middle nodes cost most of the gain, which is why the bank was moved under its capacitors.
