# veetapline

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -20 to 85 C, 1.7 to 2.2 GHz). It samples the transmitter coupler at `rfin`, delays the sample along a true-time delay line of three gm-RC all-pass stages, weights the four line taps with signed 6-bit transconductors, and sources the sum into the LNA input node `isum`, where it cancels the transmitter leakage. Tap and tune codes are pins, and the chip team calibrates them.

```
 rfin ──[R_A1]──┬──||── phase splitter ══╦══ ALLPASS1 ══ ALLPASS2 ══ ALLPASS3
  50 ohm      R_A2                       ║      ║ tune1      ║ tune2      ║ tune3
              vss                       TAP0   TAP1         TAP2         TAP3
                                         └──────┴─────┬──────┴────────────┘
 iref ── BIASGEN ── bias lines                        isum ── 50 ohm || 100 fF (bench)
```

This is the second cut. The input splitter drives stage 1 and tap 0 differentially, each stage ends in a flipped-voltage follower pair, each tap slice reaches `isum` through its own cascode, and every bench runs the line in one tuned state: each stage on the code whose core phase at 2 GHz lies nearest 90 degrees. The delay line is drawn in Magic (`layout/delay_line.tcl`), DRC and LVS clean, and every canceller bench simulates its extracted netlist.

![The drawn delay line](doc/plots/layout.png)

## Results

The figures come from the CI run of commit `c106d59` (`bash .ci/run` on a fresh clone with `shared/` beside it and an empty HOME, 8 cores, 3340 s), whose sign-off table they repeat, rounded. Every canceller figure simulates the extracted delay line (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads, which is why the sign-off table says "on the schematic". A whole sign-off run of `e09e925`, the same circuit, gave the same figures. The model rows are not measured. The rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Cancellation, five tones 1.98 to 2.02 GHz, `tt` | at least 20 dB | 42.4 dB | tt | | met |
| Cancellation, five tones, every corner, line extracted | at least 20 dB | 36.0 dB | slow_hot | 36.0 to 48.6 (37.4 at `slow_cold`) | met |
| Cancellation on the model, worst seed | at least 25 dB | | | | not measured (no model) |
| Model against transistors, gain and phase | 0.5 dB, 5 deg | | | | not measured (no model) |
| Stage group delay at the tuned code, line extracted | 72 to 88 ps | 103.5 ps | slow_hot | 93.0 to 103.5 | missed |
| IIP3, one tap at full scale, line extracted | at least +10 dBm | +8.75 dBm | slow_hot | +8.75 to +13.04 | missed (+11.67 at tt) |
| Noise at `isum`, full scale, worst sign pattern | at most 35 pA/√Hz | 61.5 pA/√Hz | fast_cold | 54.7 to 61.5 | missed, out of reach |
| Tap full scale, either sign | at least 2 mS | 1.03 mS | slow_hot | 1.03 to 1.80 | missed |
| Non-monotonic steps, both signs, every tap | 0 | 0 | every corner | | met |
| Non-monotonic steps, five mismatch samples at `tt` | 0 | 0 | every sample | full scale 1.36 to 1.42 mS | met |
| Power at `tt`, 1.2 V | at most 36 mW | 35.34 mW | tt | | met |
| Phase margin of every loop | at least 45 deg | 81.5 deg | slow_cold | 81.5 to 121.9 | met |
| Settling error 10 µs after a supply ramp | at most 5 % | 0.018 % | slow_hot | 0.00008 to 0.018 | met |
| ωτ at tune code 0 (project) | at most 0.76 | 1.02 | slow_hot | 0.73 to 1.02 | missed |
| ωτ at tune code 15 (project) | at least 1.47 | 1.78 | fast_cold | 1.78 to 3.35 | met |
| Tuned code (project) | 4 to 11 | 2 | slow_hot, slow_cold | 2 to 6 | missed |
| Stage gain, gate to gate, tuned code (project) | at least 0.65 | 0.542 | fast_cold | 0.542 to 0.620 | missed |
| Core phase at 1.75 GHz, best code (project) | within 10 deg of 90 | 1.9 deg | tt | 0.0 to 1.9 | met |
| Core phase at 2.15 GHz, best code (project) | within 10 deg of 90 | 2.8 deg | slow_hot | 0.0 to 2.8 | met |
| Stage gain at 1.75 and 2.25 GHz against 2 GHz (project) | within 1.5 dB | 0.35 dB | slow_hot | -0.30 to +0.35 | met |
| Step of the tap delays (project) | 60 to 100 ps | 101.5 ps | slow_hot | 91.4 to 101.5 | missed |
| Canceller's own admittance at `isum` (project) | at most 2.5 mS | 3.90 mS | slow_hot | 3.83 to 3.90 | missed |
| Least Vds - Vdsat under two -10 dBm tones (project) | at least 0 V | -0.030 V | slow_hot | -0.030 to +0.027 | missed |
| Line alone: stage 2 delay, extracted, `biasgen` schematic (`signoff/delay_line.toml`) | 72 to 88 ps | 92.1 ps | slow_hot | 82.1 to 92.1 | missed |

In the same CI run the drawn line is DRC clean and LVS matched, its planted fault (two C_F plates swapped between the polarities) fails LVS, and the two circuit faults fail their rows (`tune_high` and `tap_monotonic`).

## Budget against simulation

The error budget (`make budget`) reads the block benches' own figures at each corner from `veetapline/data/blocks.csv`, which `make blocks` regenerates (committed with its generator, `veetapline/blocks.py`). It predicts the stage from its measured C_F, C_p and buffer gain, the tap levels from the input splitter's gain and the stage gain, every tap's full scale from the tap bench's transadmittance per unit of scale, and the noise at `isum` from the taps' own noise ratio and each stage's input-referred noise referred through the level at its input. The table below sets the budget's prediction for the built circuit (taps at their top-level scales) beside the simulated worst figure.

| Row | Budget, worst over corners (`make budget`, block table of the second cut) | Simulated, worst (CI run of `c106d59`, line extracted) | Gap |
|---|---|---|---|
| stage gain, gate to gate | 0.653 at slow_hot (0.678 at tt) | 0.542 at fast_cold (0.566 at tt) | +20 %, finding: the drawn gate and drain loads |
| stage group delay | 97.7 ps at slow_hot | 103.5 ps at slow_hot | -6 % |
| tap full scale | 1.14 mS at slow_hot | 1.03 mS at slow_hot | +11 %, finding: follows the stage gain |
| noise at `isum`, worst pattern | 63.8 pA/√Hz at fast_cold | 61.5 pA/√Hz at fast_cold | +4 % |
| IIP3, tap 0 path | +10.4 dBm at slow_cold | +8.75 dBm at slow_hot | 1.6 dB high, finding: the budget adds only tap 0 and the splitter, and the stage 1 path and the splitter's load current at the extracted line are left out |
| own admittance at `isum` | 3.89 mS at fast_cold | 3.90 mS at slow_hot | 0 % |
| power at `tt` | 34.1 mW | 35.34 mW | -4 % |

The budget's stage comes from the schematic block bench, which carries wire-load estimates of 10 fF on the core gate and drain. The drawn line carries about 90 fF there, so every figure that depends on the line's gain is predicted above the extracted circuit, by more than 10 % for the stage gain and the full scale. That gap is the finding of the drawn line (`doc/notes/layout-parasitics.md`), not a fault of the budget's equations: against its own block bench the budget's stage gain is within 1 % at `tt` and 6 % at `slow_hot`. At the design point (2.3 mS from `rfin` at `slow_hot` on every tap) the budget needs 43 mW, and it finds the noise out of reach within 36 mW: 84 pA/√Hz at that point and 41 pA/√Hz even with a noiseless line.

## Layout

`make layout` draws the delay line in Magic from `layout/delay_line.tcl` (one `allpass` drawn once and placed three times, with the wires between the stages and to the tap ports), adds the resistor layers that Magic leaves out of its GDS (`layout/gds_fix.py`), and writes the LVS netlist without the wire-load estimates. The line is 494 × 456 µm. `signoff run signoff/delay_line.toml` finds it DRC clean (KLayout, the kit's deck) and LVS matched, and its extracted netlist (capacitance only, 3992 fF of wiring) stands in every canceller bench. The core pair is a common-centroid row with dummies, the loads and degeneration are interleaved with dummy ends, and C_F is split about the centre line with the two polarities mirrored. Notes: `doc/notes/layout-delay-line.md`, `layout-parasitics.md`, `layout-gencell-options.md`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout with its Python module, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, the cancellation bench at the typical corner runs with

```
python3 -m pip install -r requirements.txt && make bench BENCH=cancel CORNER=tt
```

and the tests and the whole check (netlists from the schematics, the drawn line, the Python tests, `signoff run` on every configuration in `signoff/`, and the pending list) run with

```
bash .ci/run
```

which installs what it uses and calls the test command `make ci`.

The CI run above took 3340 s (56 minutes) on 8 cores and 346 CPU-minutes, most of it in the canceller benches on the extracted line (the cancellation bench at `slow_cold` alone runs about 45 minutes). On a 2-core machine that CPU time points to about three hours, beyond CI's two-hour limit, which we have not run; the benches must get faster before the project moves to such a machine.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/netlist/` |
| `make layout` | draws the delay line, mends its GDS and writes its LVS netlist into `build/` |
| `make layout-png` | the layout picture in `doc/plots/layout.png` |
| `make blocks` | runs the block benches at every corner and rewrites the budget's table |
| `make budget` | prints the error budget, and beside it the last whole run's figures where `build/signoff/veetapline/spec/values.csv` exists |
| `make bench BENCH=gd CORNER=slow_hot` | one bench at one corner |
| `make crossed` | the block benches at the crossed corners, outside CI (`doc/notes/crossed-corners.md`) |
| `make ci` | tests, whole sign-off and the pending list |
| `make sweeps` | tune curves at three frequencies and the IIP3 sweep at every corner (long) |
| `make plots` | the datasheet plots from the last whole run |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `inbuf`, `allpass`, `tap` (with its `scale` and `degen` parameters), `biasgen` |
| `spice/` | the levels above: `delay_line`, and `veetapline` with `veetapline_open`, whose loops the stability bench breaks |
| `layout/` | the drawing script of the delay line, the GDS mend and the picture |
| `benches/` | the block benches and the crossed-corner configuration |
| `veetapline/` | netlister, block table, error budget, benches of the whole circuit, measurement, code fit, plots |
| `signoff/` | sign-off configurations (the canceller, the drawn line), the locked limits (copied unchanged) and the pending list |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, notes on every design failure and attempt |

The first drafts of the four schematics were placed by drafting scripts from device tables. Those scripts are not part of the project, and the schematics are the sources now.
