# veetapline datasheet

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2. It takes a copy of the transmitter signal at `rfin`, delays it along a line of three gm-RC all-pass stages, weights the line's four taps with signed 6-bit transconductors, and sources the sum as a current into the LNA input node `isum`. With calibrated codes, that current equals the transmitter leakage through the antenna interface with the opposite sign.

Every figure on this page says which run made it and whether it comes from the schematic, the extracted layout or the model. The delay line is drawn, and every canceller bench simulates its extracted netlist (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads. The model is not written yet.

## Operation

- `rfin` is a 50 ohm input with its DC at vss. A rsil attenuator feeds a split-load NMOS phase splitter, whose source and drain drive stage 1 and tap 0 differentially.
- Each all-pass stage is a degenerated NMOS pair with resistive loads and a feed-forward capacitor from each gate to its own drain, followed by a flipped-voltage follower pair. Its 4-bit tune code switches further feed-forward capacitance and so sets the delay.
- Each tap is a PMOS degenerated pair in six binary-weighted slices with resistive tails. Behind one PMOS cascode per slice, a slice steers one drain to `isum` and the other to vss, so `isum` sees only cascode drains and the tails carry the same current at every code. Tap 0 takes three times the degeneration of the others, since it sees the largest swing.
- A replica bias generator holds the stages' g·R_L at the all-pass ratio over process, supply and temperature, and CMFB holds each stage's drain common mode.
- `isum` sources a DC current of a few mA with every tap at full scale. The 50 ohm antenna port returns it in the benches. An integration with a DC-blocked port must give `isum` a DC return.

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

The table is the sign-off table (`build/signoff/veetapline/spec/table.md`) of the CI run of commit `80c6eb5` (`bash .ci/run` on a clean clone with an empty HOME, 8 cores, 19.5 minutes wall time). Every figure comes from the schematic: all four leaf cells as transistors with estimated wire loads. No layout is drawn yet, so the rows that say "delay line extracted" are judged on the schematic too, and the model rows are not measured. The rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Cancellation at five tones 1.98 to 2.02 GHz, whole transistor circuit, typical corner | at least 20 | 39.569 | dB | tt | 39.569 | 39.569 | met on the schematic |
| Cancellation at five tones 1.98 to 2.02 GHz, whole transistor circuit, delay line extracted, codes fitted per corner | at least 20 | 17.427 | dB | slow_hot | 17.427 | 51.111 | missed on the schematic |
| Cancellation over 40 MHz on the model, quantized codes, worst mismatch seed | at least 25 |  | dB |  |  |  | not measured |
| Cancellation over 40 MHz on the model, stretch | at least 30 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors, each tap's complex gain at 2 GHz, magnitude error | at most 0.5 |  | dB |  |  |  | not measured |
| Model against transistors, each tap's complex gain at 2 GHz, phase error | at most 5 |  | deg |  |  |  | not measured |
| All-pass stage group delay at 2 GHz at the best tune code, each stage, extracted | at least 72, at most 88 | 101.14 | ps | slow_hot | 92.532 | 101.14 | missed on the schematic |
| IIP3 at the canceller input in 50 ohms, tones 1.95 and 2.05 GHz, one tap at full scale, delay line extracted | at least 10 | 5.6383 | dBm | slow_hot | 5.6383 | 10.006 | missed on the schematic |
| IIP3, stretch | at least 15 | 5.6383 | dBm | slow_hot | 5.6383 | 10.006 | missed on the schematic (stretch) |
| Summing-node noise current from .noise at 2 GHz, all taps at full scale, delay line extracted | at most 35 | 34.509 | pA/rtHz | fast_cold | 30.931 | 34.509 | met on the schematic |
| Tap transadmittance at 2 GHz from canceller input to summing node, full scale, either sign | at least 2 | 0.28491 | mS | slow_hot | 0.28491 | 3.3149 | missed on the schematic |
| Tap transadmittance steps that are not monotonic, both signs, every tap | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Tap transadmittance steps that are not monotonic under mismatch, typical corner | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |
| Supply power at typical and 1.2 V | at most 36 | 35.236 | mW | tt | 35.236 | 35.236 | met on the schematic |
| Phase margin of every feedback loop (common-mode feedback of each all-pass stage, replica bias loop) | at least 45 | 69.243 | deg | slow_hot | 69.243 | 114.14 | met on the schematic |
| Bias and common-mode settling error 10 us after a supply ramp | at most 5 | 0.078303 | % | slow_cold | 0.00063626 | 0.078303 | met on the schematic |
| omega*tau of every stage at tune code 0, 2 GHz | at most 0.76 | 0.67551 |  | slow_hot | 0.47079 | 0.67551 | met on the schematic |
| omega*tau of every stage at tune code 15, 2 GHz | at least 1.47 | 1.5067 |  | fast_cold | 1.5067 | 2.9017 | met on the schematic |
| Step of the delay from rfin to isum between neighbouring taps, best tune codes | at least 60, at most 100 | 100.33 | ps | slow_hot | 63.96 | 100.33 | missed on the schematic |
| Least Vds - Vdsat of every signal device of the line and the input buffer, two -10 dBm tones at 1.95 and 2.05 GHz | at least 0 | -0.036775 | V | slow_hot | -0.036775 | 0.10985 | missed on the schematic |

The main curves come from the same run at `tt` and were drawn by `make plots` (`python3 -m veetapline.plots`).

![Cancellation at the five tones](plots/cancellation.png)

The fitted codes cancel the bench leakage (paths of 0.8 mS at 120 ps and 0.4 mS at 200 ps) across 1.98 to 2.02 GHz. The AC points use the codes on the whole circuit; the transient points are single tones at -10 dBm, where the taps' own third-order terms set the floor.

![Tap transadmittance over the codes](plots/transadmittance.png)

Each tap is monotonic in both signs, at every corner and in five mismatch samples at `tt`. Taps 1 to 3 fall short of the 2 mS full scale at every corner, and tap 0 at the slow corners, because the line loses about half its signal per stage.

Full scale and code zero come from the whole canceller. The 127 codes of each tap are swept on the tap alone, with every input and bias pin driven by the canceller's own node voltage at its operating point and at 2 GHz. The lone tap reads 1.19 to 1.23 times the whole canceller's full scale over the corners, the share of the signal current that the other taps' switches take at `isum`, so the curves are scaled by that ratio for each tap. A common factor leaves the monotonic count unchanged.

![Stage group delay over the tune code](plots/tuning.png)

The stages tune across the band, but at the code with the largest group delay each stage reads 92.5 to 101.1 ps over the corners, above the 88 ps limit. The follower and the tap load add 13 to 20 ps to the all-pass core.

## Saturation under signal

The start-up bench also runs the line and the input splitter under input tones and prints the least Vds - Vdsat over the signal devices (pairs, tails, follower inputs, follower sources and shunts, the splitter). The CMFB trim devices and the bank switches work in triode by design and are left out. Figures from the whole sign-off run of commit e09e925 (schematic cells, extracted line):

| Corner | Two -10 dBm tones (V) | One 0 dBm tone (V) | Device with the least margin |
|---|---|---|---|
| `tt` | -0.000 | -0.033 | stage 1 follower shunt |
| `slow_cold` | -0.020 | -0.054 | stage 1 follower shunt |
| `slow_hot` | -0.030 | -0.067 | stage 1 follower shunt |
| `fast_cold` | 0.027 | 0.000 | stage 1 follower shunt |

The project's row holds the two-tone figure at 0 V or more, and it is missed at three corners (`doc/notes/signal-margin-slow-hot.md`).

## Calibration

The bench calibrates the codes as a chip team would:
1. Each stage is set to its tuned code: the code whose core phase (gate to its own drain) lies nearest 90 degrees at the centre frequency, which is the code nearest τ = 1/ω.
2. With the leakage present, each bit of each tap is switched on alone in both signs and the response at `isum` is measured at five tones, with all codes at zero as the reference.
3. Non-negative least squares on every sign pattern gives start codes, and a search of +-2 codes per tap picks the best worst-tone cancellation.
4. The response is measured again at the fitted codes and the part that the bit weights missed is taken into the leakage for a new fit. This matters because at the fitted codes the taps source a few mA into `isum`, which shifts their stacks.

## Integration

- `isum` carries a code-dependent DC current of a few mA, which the 50 ohm port returns. A DC-blocked port needs its own DC return at `isum`, and `isum` must stay below about 0.34 V, where the tap cascodes keep their margin.
- The canceller loads `isum` with about 306 fF (3.85 mS at 2 GHz, worst code state), which the LNA's input match must absorb.
- `iref` needs 50 uA into the pin.
- The code pins are static. A code change moves the DC current in `isum` and settles within a few ns.

## Open items

Every row that is not met stands in `signoff/pending` with its figure. In short:
- Missed after three or more recorded attempts: the stage group delay, the tap full scale, IIP3 at the slow corners, and the noise at `isum`, which is out of reach for this architecture within 36 mW.
- Missed on the extracted line: the stage gain, the tune range at code 0 and the tuned code's window, the tap delay step at `slow_hot`, the canceller's own load on `isum`, and the saturation margin under two tones. A third cut of the stage against the drawn loads was tried and is not in this release.
- The crossed corners (ff at 1.14 V and 85 C, ss with bcs passives, ff with wcs passives) were run on the block benches outside CI. The stage loses gain at the fast crossings, the bank misses the top of its range at ss with bcs, and the tap cascode leaves saturation at ff, 1.14 V and 85 C (`doc/notes/crossed-corners.md`).
- The Verilog-A model is not written, so the three model rows are not measured.
