# veetapline datasheet

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2. It takes a copy of the transmitter signal at `rfin`, delays it along a line of three gm-RC all-pass stages, weights the line's four taps with signed 6-bit transconductors, and sources the sum as a current into the LNA input node `isum`. With calibrated codes, that current equals the transmitter leakage through the antenna interface with the opposite sign.

Every figure on this page says which run made it and whether it comes from the schematic, the extracted layout or the model. No layout and no model exist yet, so every figure below is from the schematic (all four leaf cells as transistors, wire loads estimated).

## Operation

- `rfin` is a 50 ohm input with its DC at vss. A rsil attenuator (-1 dB) feeds a PMOS source follower that drives stage 1 and tap 0.
- Each all-pass stage is a degenerated NMOS pair with resistive loads and a feed-forward capacitor from each gate to its own drain, followed by a source-follower pair. Its 4-bit tune code sets the capacitors and so the delay.
- Each tap is a PMOS degenerated pair in six binary-weighted slices. A slice steers one drain to `isum` and the other to vss, so the tails carry the same current at every code.
- A replica bias generator holds the stages' DC g·R_L over process, supply and temperature, and CMFB holds each stage's drain common mode.
- `isum` sources a DC current of up to about 6 mA with every tap at full scale. The 50 ohm antenna port returns it in the benches. An integration with a DC-blocked port must give `isum` a DC return.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V +-5 % |
| `rfin` | input | transmitter coupler sample, 50 ohm, DC at vss |
| `isum` | output | cancellation current into the LNA input node |
| `iref` | input | 50 uA reference current from the bench, sunk into a diode-connected NMOS |
| `tapK_sign`, `tapK_mag0` to `tapK_mag5` (K = 0 to 3) | input | static CMOS code of tap K, sign 0 positive, mag0 the LSB |
| `tuneS_0` to `tuneS_3` (S = 1 to 3) | input | static CMOS tune code of stage S, bit 0 the LSB |

## Conditions

| Corner | Process | vdd (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| `tt` | tt | 1.20 | 27 | typical |
| `slow_cold` | ss | 1.14 | -20 | wcs |
| `slow_hot` | ss | 1.14 | 85 | wcs |
| `fast_cold` | ff | 1.26 | -20 | bcs |

## Performance

DATASHEET_TABLE

The main curves come from the same run at `tt` and were drawn by `make plots` (`python3 -m veetapline.plots`).

![Cancellation at the five tones](plots/cancellation.png)

The fitted codes cancel the bench leakage (paths of 0.8 mS at 120 ps and 0.4 mS at 200 ps) across 1.98 to 2.02 GHz. The AC points use the codes on the whole circuit; the transient points are single tones at -10 dBm, where the taps' own third-order terms set the floor.

![Tap transadmittance over the codes](plots/transadmittance.png)

Each tap is monotonic in both signs. Taps 1 to 3 fall short of the 2 mS full scale because the line loses about half its signal per stage.

![Stage group delay over the tune code](plots/tuning.png)

The stages tune across the band, but at the code with the largest group delay each stage reads about 93 to 100 ps, above the 88 ps limit. The follower and the tap load add 13 to 20 ps to the all-pass core.

## Calibration

The bench calibrates the codes as a chip team would:
1. Each stage is set to the tune code with the largest group delay at 2 GHz.
2. With the leakage present, each bit of each tap is switched on alone in both signs and the response at `isum` is measured at five tones, with all codes at zero as the reference.
3. Non-negative least squares on every sign pattern gives start codes, and a search of +-2 codes per tap picks the best worst-tone cancellation.
4. The response is measured again at the fitted codes and the part that the bit weights missed is taken into the leakage for a new fit. This matters because at the fitted codes the taps source a few mA into `isum`, which shifts their stacks.

## Integration

- `isum` carries a code-dependent DC current of up to about 6 mA, which the 50 ohm port returns. A DC-blocked port needs its own DC return at `isum`, and `isum` must stay below 0.3 V.
- `iref` needs 50 uA into the pin.
- The code pins are static. A code change moves the DC current in `isum` and settles within a few ns.

## Open items

Every row that is not met stands in `signoff/pending` with its figure. In short:
- The stage group delay, the tap full scale of taps 1 to 3, the cancellation at `slow_hot` and IIP3 at the slow corners are missed on the schematic. The attempts on them are in `doc/notes/`.
- The delay line is not drawn, so every row that says "delay line extracted" is judged on the schematic.
- The Verilog-A model is not written, so the three model rows are not measured.
