# All-pass follower: output level for the shunt margin, attempt 3

The follower output level is set in `biasgen` by the vbb copy. `MPB` pushes about 20 µA through `MFB`, which runs at the follower input's current density, into `RFB`, and the follower output sits near the voltage across `RFB`. The stage outputs reach the next core and the taps only through coupling capacitors, so the level is free within the follower itself. In the flipped-voltage follower the margins of the shunt device (`MSP`, `MSN`) and of the input device (`MFP`, `MFN`) add up to roughly the shunt's Vgs less both saturation voltages. Raising the level therefore moves margin from the input device to the shunt device without any current.

We lengthened `RFB` from 39.6 to 50 µm (about 20.6 to 26 kΩ at nominal sheet resistance) and left `allpass` as it was. The drawing does not change, and the line stays DRC and LVS clean. Every "before" figure below comes from a run of the unchanged cells at the same commit.

## Margins at rest

Block testbench, operating point of stage 2 (schematic), in V. Each cell gives the figure before and after the change.

| Corner | Output level | `MSP` margin | `MFP` margin |
|---|---|---|---|
| `slow_hot` | 0.265 to 0.294 | 0.035 to 0.066 | 0.203 to 0.168 |
| `slow_cold` | 0.243 to 0.273 | 0.041 to 0.072 | 0.286 to 0.253 |
| `tt` | 0.286 to 0.326 | 0.057 to 0.098 | 0.160 to 0.116 |
| `fast_cold` | 0.304 to 0.353 | 0.074 to 0.126 | 0.116 to 0.060 |

## Margins under signal

The `startup` bench at `slow_hot` (extracted line) reads:

| Figure | Before | After |
|---|---|---|
| least margin, two -10 dBm tones (V) | -0.0268 (stage 1 `MSP`) | +0.0051 (stage 1 `MSP`) |
| least margin, one 0 dBm tone (V) | -0.0619 (stage 1 `MSP`) | -0.0294 (stage 1 `MSP`) |
| supply current at 10 µs (mA) | 26.882 | 26.892 |
| settling error (%) | 0.0186 | 0.0197 |

After the change the stage 1 tail (`MTP`) comes next, at +0.0079 V under the two tones. It does not depend on the follower level.

The other corners were run only with our own decks. Each is the `startup` bench's two-tone deck with that corner's models and supply, and with the tune code set by hand (5 at `slow_cold`, 8 at `fast_cold`) rather than searched. At `slow_cold` the least margin goes from -0.0183 to +0.0133 V (stage 1 `MSP` in both). At `fast_cold` it goes from +0.0275 V (stage 1 `MSP`) to +0.0067 V (stage 1 `MFP`). With `RFB` at 52 µm the same decks gave +0.0102 V at `slow_hot` and -0.0022 V at `fast_cold`, on `MFP`. By interpolation the usable window is only about 48.5 to 51 µm.

## Stage figures

The `gd` bench at `slow_hot` (extracted line, tuned codes 5, 5 and 5 before and after). Each cell gives the figure before and after the change.

| Figure | Stage 1 | Stage 2 | Stage 3 |
|---|---|---|---|
| stage delay (ps) | 100.47 to 100.21 | 104.43 to 104.14 | 98.59 to 98.37 |
| stage gain | 0.5471 to 0.5453 | 0.5546 to 0.5527 | 0.5583 to 0.5567 |
| ωτ at code 0 | 0.7259 to 0.7242 | 0.7500 to 0.7483 | 0.7211 to 0.7196 |
| ωτ at code 15 | 2.7595 to 2.7498 | 2.8868 to 2.8765 | 2.4964 to 2.4897 |

The tap delay steps go from 97.55, 102.10 and 96.25 ps to 97.27, 101.78 and 96.00 ps. Band phase and band gain move by less than 0.03 degree and 0.002 dB.

The `allpass_block` testbench (schematic):

| Figure | `slow_hot` before | `slow_hot` after | `tt` before | `tt` after |
|---|---|---|---|---|
| tuned code | 5 | 5 | 7 | 7 |
| follower gain | 0.9554 | 0.9516 | 0.9359 | 0.9271 |
| follower delay (ps) | 24.91 | 24.59 | 18.07 | 18.01 |
| stage gain, gate to gate | 0.5293 | 0.5273 | 0.5436 | 0.5382 |
| stage delay (ps) | 102.85 | 102.51 | 98.61 | 98.54 |
| core gain | 0.5907 | 0.5907 | 0.6257 | 0.6254 |
| stage supply (mA) | 3.857 | 3.861 | 3.882 | 3.887 |
| CMFB phase margin (deg) | 83.4 | 83.4 | 83.4 | 83.4 |

## Outcome

The change meets the margin row at `slow_hot` (+0.005 V) and in our decks at `slow_cold` and `fast_cold`. It takes 0.06 to 0.33 ps off the follower in the block testbench and 0.2 to 0.3 ps off each stage on the extracted line, and adds only about 5 µA per stage. It misses on the stage gain, which falls by 0.002 at `slow_hot` on the extracted line and by 0.005 at `tt` in the block testbench. Because the gain row is already short, `biasgen` and `allpass` stay as they were and only this note is committed.

Two causes limit the change:
- The input device loses 33 to 56 mV of margin at rest. Its output conductance then grows, and the follower gain falls with it. The loss is largest at `tt` and `fast_cold`, where the input device already had the least room. We expect `fast_cold` to lose more gain than `tt`, but did not run the block testbench or `gd` there.
- `MPB` has about 0.20 V source to drain at `slow_hot`, below its 0.32 V saturation voltage, while at `fast_cold` (1.26 V) it is saturated. The copy current, and so the level, therefore rises more at `fast_cold`. The same 10.4 µm raised the level by 30 mV at `slow_hot` and by 49 mV at `fast_cold`, which is why the window between the two corners is only a few mV wide.

## What is left

- A level reference that follows the shunt device's Vgs instead of the copy current would keep the same split at every corner.
- A follower input device with a lower output conductance (longer L) would let the level rise without the gain loss. It would add capacitance on the follower gate and was not tried.
- Once the follower is fixed, the stage 1 tail keeps only 8 mV under the two tones at `slow_hot`.
