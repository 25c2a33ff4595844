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
