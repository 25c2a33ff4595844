# veetapline datasheet

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2. It takes a copy of the transmitter signal at `rfin`, delays it along a line of three gm-RC all-pass stages, weights the line's four taps with signed 6-bit transconductors, and sources the sum as a current into the LNA input node `isum`. With calibrated codes, that current equals the transmitter leakage through the antenna interface with the opposite sign.

Every figure on this page says which run made it and whether it comes from the schematic, the extracted layout or the model. The delay line is drawn, and every canceller bench simulates its extracted netlist (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads. The Verilog-A model has the same pins and takes its parameters from block runs at each corner.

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

## Results on the schematic

The block benches simulate each cell alone on its schematic, with estimated wire loads and its next stage as load (`make blocks`, run at commit `7ce5e98` on the third cut of the stage, table in `veetapline/data/blocks.csv`). They are the budget's inputs, and the canceller rows below are the figures that count.

| Figure | Block bench | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Stage gain, gate to gate, tuned code | `allpass_block` | 0.544 | 0.564 | 0.529 | 0.538 |
| Core delay, tuned code (ps) | `allpass_block` | 79.8 | 76.5 | 77.3 | 81.7 |
| Follower delay (ps) | `allpass_block` | 18.1 | 20.8 | 24.9 | 14.4 |
| Stage input noise (nV/√Hz) | `allpass_block` | 6.12 | 5.91 | 7.47 | 5.26 |
| Stage current (mA) | `allpass_block` | 3.88 | 3.21 | 3.86 | 3.94 |
| CMFB phase margin (deg) | `allpass_block` | 83.4 | 81.6 | 83.4 | 85.4 |
| Splitter differential gain | `inbuf_block` | 0.796 | 0.805 | 0.770 | 0.819 |
| Splitter input return loss (dB) | `inbuf_block` | -27.4 | -27.8 | -15.7 | -17.0 |
| Splitter IIP3 (dBm) | `inbuf_block` | +17.3 | +15.4 | +15.2 | +19.7 |
| Tap gate transadmittance, scale 1.9 (mS) | `tap_block` | 6.59 | 5.88 | 5.17 | 7.94 |
| Tap cascode margin at full scale (mV) | `tap_block` | 87 | 186 | 108 | 59 |
| Replica loop phase margin (deg) | `biasgen_block` | 106.9 | 117.9 | 104.5 | 120.7 |

## Results with the extracted line

The figures come from the CI run of commit `24b49d4` (`bash .ci/run` on a fresh clone with `shared/` beside it and an empty HOME, 8 cores), whose sign-off tables they repeat, rounded. Against the earlier runs only the benches changed (the bounded code fit, the cancellation tones and the IIP3 fit), so the cancellation and IIP3 figures moved and every other figure is the same to its printed digits. Every canceller figure simulates the extracted delay line (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads, which is why the sign-off table says "on the schematic". The rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Cancellation, five tones 1.98 to 2.02 GHz, each tone alone at -10 dBm, `tt` | at least 20 dB | 38.6 dB | tt | | met |
| Cancellation, five tones, each tone alone at -10 dBm, every corner, line extracted | at least 20 dB | 38.0 dB | slow_hot | 38.0 to 54.6 (39.2 at `slow_cold`) | met |
| Stage group delay at the tuned code, line extracted | 72 to 88 ps | 104.4 ps | slow_hot | 93.4 to 104.4 | missed |
| IIP3, one tap at full scale, line extracted | at least +10 dBm | +8.78 dBm | slow_hot | +8.78 to +13.06 | missed (+11.67 at tt) |
| Noise at `isum`, full scale, worst sign pattern | at most 35 pA/√Hz | 61.3 pA/√Hz | fast_cold | 53.8 to 61.3 | missed, out of reach |
| Tap full scale, either sign | at least 2 mS | 0.93 mS | slow_hot | 0.93 to 1.80 | missed |
| Non-monotonic steps, both signs, every tap | 0 | 0 | every corner | | met |
| Non-monotonic steps, five mismatch samples at `tt` | 0 | 0 | every sample | full scale 0.93 to 1.45 mS | met |
| Power at `tt`, 1.2 V | at most 36 mW | 35.34 mW | tt | | met |
| Phase margin of every loop | at least 45 deg | 81.5 deg | slow_cold | 81.5 to 122.0 | met |
| Settling error 10 µs after a supply ramp | at most 5 % | 0.019 % | slow_hot | 0.00008 to 0.019 | met |
| ωτ at tune code 0 (project) | at most 0.76 | 0.750 | slow_hot | 0.564 to 0.750 | met |
| ωτ at tune code 15 (project) | at least 1.47 | 1.61 | fast_cold | 1.61 to 2.89 | met |
| Tuned code (project) | 4 to 11 | 5 | slow_hot, slow_cold | 5 to 8 | met |
| Stage gain, gate to gate, tuned code (project) | at least 0.65 | 0.537 | fast_cold | 0.537 to 0.592 | missed |
| Core phase at 1.75 GHz, best code (project) | within 10 deg of 90 | 2.0 deg | slow_cold | 0.0 to 2.0 | met |
| Core phase at 2.15 GHz, best code (project) | within 10 deg of 90 | 2.2 deg | tt | 0.0 to 2.2 | met |
| Stage gain at 1.75 and 2.25 GHz against 2 GHz (project) | within 1.5 dB | 0.41 dB | slow_hot | -0.35 to +0.41 | met |
| Step of the tap delays (project) | 60 to 100 ps | 102.1 ps | slow_hot | 91.8 to 102.1 | missed |
| Canceller's own admittance at `isum` (project) | at most 2.5 mS | 3.90 mS | slow_hot | 3.83 to 3.90 | missed |
| Least Vds - Vdsat under two -10 dBm tones (project) | at least 0 V | -0.027 V | slow_hot | -0.027 to +0.028 | missed |
| Line alone: stage 2 delay, extracted, `biasgen` schematic (`signoff/delay_line.toml`) | 72 to 88 ps | 83.2 ps | slow_hot | 78.6 to 83.2 | met |

Five -10 dBm tones applied at once leave the canceller's own third-order products on the tones, where no code removes them, and when the tones start in phase they fail 20 dB at `tt`, `slow_cold` and `slow_hot` (codes fitted per corner, line extracted, a run outside CI).

In the same run the drawn line is DRC clean and LVS matched, its planted fault (two C_F plates swapped between the polarities) fails LVS, and the three circuit faults fail their rows: C_F on the opposite drain fails `tune_high`, the slice that never sees the sign fails `tap_monotonic`, and tap 3 fed from stage 2's output at the top level fails `model_phase`.

## Results on the model

The model's rows come from the same CI run of `24b49d4` (`agree` at the four corners, `model_cancel` with 8 mismatch samples at each). Every model figure takes its parameters from block runs of the same corner and sample, with the line extracted and the other cells as schematics. `model_cancel` runs the line at tune codes 4 to 11 alone and its model keeps default sections at the others, which it never sets.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold | Status |
|---|---|---|---|---|---|---|
| Model against transistors, each tap's gain at 2 GHz, worst magnitude error | at most 0.5 dB | 0.095 dB | 0.103 dB | 0.122 dB | 0.090 dB | met |
| Model against transistors, worst phase error | at most 5 deg | 0.32 deg | 0.29 deg | 0.29 deg | 0.36 deg | met |
| Cancellation over 41 points, 1.98 to 2.02 GHz, on the model, worst of 8 mismatch samples | at least 25 dB (stretch 30) | 39.5 dB | 41.9 dB | 40.8 dB | 41.1 dB | met, stretch met |
| Best of the 8 samples (not a row) | | 53.9 dB | 49.5 dB | 44.3 dB | 52.8 dB | |
| Noise at `isum`, every tap at +63: model against transistors (not a row) | within 10 % | 53.0 against 58.0 pA/√Hz | 46.3 against 51.1 | 49.6 against 54.4 | 54.7 against 58.3 | -6 to -10 % |

The agreement is taken on each tap at +63, -63, +31, -32, +21 and -42 with the others at code 0, each against the whole transistor canceller in the same state, less the response at code 0. The worst tap is tap 3, whose input sees the most line. The model's noise reads 6 to 10 % low at every corner. A split by device of the transistors' noise at `tt` (the agree bench's own deck at commit `337717d`, run again with per-device output) gives 51.0 pA/√Hz from the line, 27.4 from the taps, 2.6 from the splitter and 0.7 from the bias generator. The same split of the model gives 27.9 from its taps and 45.1 from its line, splitter and source together. The taps agree within 2 %, and the model's line reads about 12 % low, which is a finding (`doc/notes/model-noise-line.md`). The model adds each stage's noise at that stage's output and carries it forward, so it leaves out noise that a stage puts back on its own input node, and we have not traced whether that is the cause. The planted fault that feeds tap 3 from stage 2 at the top level moves tap 3 by 86 to 89 degrees against the model at the four corners (the patched-copy runs of the sign-off command's faults check at commit `30fc8e2`), far beyond the row, and the CI run of `24b49d4` finds `model_phase` failed with it.

## Curves

The main curves come from the CI run of `24b49d4` at `tt`, drawn by `python3 -m veetapline.plots --run RUN/build/signoff/veetapline/spec` (`make plots` draws them from a whole sign-off run). Transistor curves simulate the extracted line with schematic cells; the model curve uses the model extracted in the same agree run.

![Cancellation at the five tones](plots/cancellation.png)

The fitted codes cancel the bench leakage (paths of 0.8 mS at 120 ps and 0.4 mS at 200 ps) across 1.98 to 2.02 GHz. The AC points use the codes on the whole circuit; the transient points are single tones at -10 dBm, where the taps' own third-order terms set the floor. The model, with codes fitted on itself by the same integer search over 41 points, reaches 46.2 dB at worst and lands within two codes of the transistors' own fit. It is linear, so it follows the AC curve and not the transient one.

![Tap transadmittance over the codes](plots/transadmittance.png)

Each tap is monotonic in both signs, at every corner and in five mismatch samples at `tt`. The four taps are sized for the same full scale within the current that the power row leaves, and read 1.31 to 1.41 mS at `tt`, below the 2 mS of the specification. Under mismatch at `tt` tap 0 stays at 1.36 to 1.45 mS, while the later taps fall in two of the five samples, tap 3 to 0.93 mS. The fall grows along the line, which points at a cause common to the three stages, such as the replica that sets g·R_L, and we have not traced it (`doc/notes/mismatch-line-gain.md`).

Full scale and code zero come from the whole canceller. The 127 codes of each tap are swept on the tap alone, with every input and bias pin driven by the canceller's own node voltage at its operating point and at 2 GHz. With one cascode per slice the lone tap reads 1.02 to 1.03 times the whole canceller's full scale, and the curves are scaled by that ratio for each tap.

![Stage group delay over the tune code](plots/tuning.png)

Stage 2's group delay over the tune code at 1.75, 2 and 2.15 GHz on the extracted line. At its tuned code (core phase 90 degrees at 2 GHz) each stage reads 93 to 104 ps over the corners, above the 88 ps limit: the core gives about 1/ω (79.6 ps) and the follower adds 15 to 25 ps.

![Noise at isum over the tap code](plots/noise.png)

The noise current at `isum` at 2 GHz with every tap on the same positive code, and each tap alone at +63, at `tt` (`make curves`, the `noise_codes` bench at commit `d9851a9`, line extracted). It rises by 6 to 7.6 pA/√Hz for every 8 codes and crosses the 35 pA/√Hz limit just above code 32. Tap 3 alone gives 49.7 pA/√Hz of the 58.0 with every tap on, because its signal, and the line's noise, has passed all three stages. The figures are in `doc/records.md`. The dashed line is the model in the same states (agree bench at `tt`, commit `9593484`): 5.6 % low at code 8, 9.8 % low at code 32 and 8.6 % low at 63, and tap 3 alone reads 44.4 pA/√Hz, 10.6 % low. The model's shortfall is in the line's share of the noise, as the split by device in Results on the model shows.

![The drawn delay line](plots/layout.png)

The drawn delay line, 487 × 486 µm: three `allpass` stages placed from one drawing, with the wires between the stages and to the tap ports (`make layout`, DRC clean and LVS matched in the CI run of `24b49d4`).

## Saturation under signal

The start-up bench also runs the line and the input splitter under input tones and prints the least Vds - Vdsat over the signal devices (pairs, tails, follower inputs, follower sources and shunts, the splitter). The CMFB trim devices and the bank switches work in triode by design and are left out. Figures from the CI run of `24b49d4` (schematic cells, extracted line):

| Corner | Two -10 dBm tones (V) | One 0 dBm tone (V) | Device with the least margin |
|---|---|---|---|
| `tt` | 0.001 | -0.031 | stage 1 follower shunt |
| `slow_cold` | -0.018 | -0.052 | stage 1 follower shunt |
| `slow_hot` | -0.027 | -0.062 | stage 1 follower shunt |
| `fast_cold` | 0.028 | 0.001 | stage 1 follower shunt |

The project's row holds the two-tone figure at 0 V or more, and it is missed at the two slow corners (`doc/notes/signal-margin-slow-hot.md`).

## Calibration

The bench calibrates the codes as a chip team would:
1. Each stage is set to its tuned code: the code whose core phase (gate to its own drain) lies nearest 90 degrees at the centre frequency, which is the code nearest τ = 1/ω.
2. With the leakage present, each bit of each tap is switched on alone in both signs and the response at `isum` is measured at five tones, with all codes at zero as the reference.
3. Least squares on every sign pattern, with each magnitude bounded to 0 to 63 inside the solve, gives start codes, and a search of +-2 codes per tap picks the best worst-tone cancellation. A tap that cannot reach its share is then held at full scale while the others take up the rest.
4. The response is measured again at the fitted codes and the part that the bit weights missed is taken into the leakage for a new fit. This matters because at the fitted codes the taps source a few mA into `isum`, which shifts their stacks.

The codes are fitted at the operating temperature and supply: codes fitted at 27 C fail 20 dB at 85 C (transistor canceller, line extracted, a run outside CI), so the codes are refitted after a change of temperature or supply.

## Using the model

`model/veetapline.va` is a small-signal view of the canceller around its operating point, compiled by OpenVAF (`make model` writes `build/model/veetapline.osdi`, which ngspice loads with `osdi`). It has the 45 pins of the transistor top level in the same order and reads its codes from the pin voltages against vdd/2. It contains:
- the input admittance at `rfin` and the splitter's gain with one zero and one pole;
- each stage as a first-order section with its own gain, zero and pole for every tune code, followed by the follower's lag;
- the change of each tap's input node as that tap goes from code 0 to full scale;
- each tap's bit weights at 2 GHz in both signs, with one lag per tap that carries their slope over the band;
- the canceller's own admittance at `isum`, moving with each tap's magnitude, and the DC current that each tap sources into `isum`;
- the noise added at the splitter output and at each stage output, and each tap's output noise between code 0 and full scale, so that `.noise` sees the canceller at `isum`.

The model leaves out every large-signal effect (compression, IIP3, the saturation margins), the taps' dependence on the DC level of `isum` (which the transistor cancellation bench corrects for in its refinement rounds), the noise of the bias generator on the taps' bias line, supply and reference sensitivity, and transients of the bias loops. The supply pin draws a constant current and `iref` is a resistor.

Its parameters come from block runs at the corner being simulated, made by the model bench itself: the splitter and the three stages in place in the canceller with every tap at code 0 (so that each sees its next stage and the taps as load), 16 tune codes at five frequencies from 1.9 to 2.1 GHz (the cancellation bench on the model runs codes 4 to 11 only, since it sets no other), and each tap alone on the canceller's own bias and line voltages, driven with the signal mix that its input and bias pins carry in the canceller and with `isum` held. In a mismatch sample each of these runs draws its own mismatch, so the model's tap 2, for example, is the draw of its lone run. `make model-cards` writes one card a corner into `model/cards/` (committed, with its generator `veetapline/cards.py`).

## Integration

- `isum` carries a code-dependent DC current of a few mA, which the 50 ohm port returns. A DC-blocked port needs its own DC return at `isum`, and `isum` must stay below about 0.34 V, where the tap cascodes keep their margin (tap block bench, schematic, at the four corners; at ff, 1.14 V and 85 C they do not, see Open items). With every tap at full scale the canceller's own DC current lifts `isum` above 0.34 V into the 50 ohm port at `tt` and `fast_cold`, where the taps' gains still hold (a run outside CI, line extracted).
- The canceller loads `isum` with about 306 fF (3.83 to 3.90 mS at 2 GHz over the corners, worst over code zero and one tap at a time at each of its codes; `gm` bench, CI run of `24b49d4`, extracted line), which the LNA's input match must absorb. Several taps at full scale at once load `isum` more, with a real part; the `gm` bench does not set that state.
- `iref` needs 50 uA into the pin.
- The code pins are static. A code change moves the DC current in `isum`. Its settling after a code change was not simulated for this release.

## What was not run

- The model is compared with the transistors at 2 GHz, one tap at a time and in the tuned state. It was not compared with several taps on at once, over the band, at other tune codes, in transient, or under mismatch.
- The long records on the model (cancellation over the band and against leakage strength, `doc/records.md`) ran at `tt` and `slow_hot` only, without mismatch, and the band record has no transistor counterpart.
- The IIP3 sweep ran at `tt` and `slow_hot`, and the noise against tap code at `tt`, no more (`doc/records.md`). The IIP3 sweep ran before the IIP3 fit took the second-order products and the trapezoidal rule, which move single taps by up to 0.2 dB, and has not run since.
- Mismatch ran in 8 samples per corner on the model and in 5 samples at `tt` on the transistors (`tap_monotonic`), and no further.
- The crossed corners ran on the block benches only. The settling of `isum` after a code change was not simulated.

## Open items

Every row that is not met stands in `signoff/pending` with its figure. In short:
- Missed after three or more recorded attempts: the stage group delay, the tap full scale, IIP3 at the slow corners, the noise at `isum` (out of reach for this architecture within 36 mW), the stage gain on the extracted line, the step of the tap delays at `slow_hot`, the canceller's own load on `isum`, and the saturation margin under two tones at the slow corners.
- The crossed corners (ff at 1.14 V and 85 C, ss with bcs passives, ff with wcs passives) were run on the block benches outside CI. The stage loses gain at the fast crossings, the bank misses the top of its range at ss with bcs, and the tap cascode leaves saturation at ff, 1.14 V and 85 C (`doc/notes/crossed-corners.md`).
- Under mismatch the later taps lose full scale in two of five samples at `tt`; the cause is not traced.
- The whole CI run takes 1963 s on 8 cores and 13691 CPU-seconds, above the aim of 1800 s and 9000 s (`doc/notes/ci-time.md`).
- The model leaves out the large-signal behaviour and the taps' dependence on the DC level of `isum` (see Using the model), and reads the noise at `isum` 6 to 10 % low.
