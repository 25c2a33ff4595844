# veetapline

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -20 to 85 C, 1.7 to 2.2 GHz). It samples the transmitter coupler at `rfin`, delays the sample along a true-time delay line of three gm-RC all-pass stages, weights the four line taps with signed 6-bit transconductors, and sources the sum into the LNA input node `isum`, where it cancels the transmitter leakage. Tap and tune codes are pins, and the chip team calibrates them.

```
 rfin ──[R_A1]──┬──||── phase splitter ══╦══ ALLPASS1 ══ ALLPASS2 ══ ALLPASS3
  50 ohm      R_A2                       ║      ║ tune1      ║ tune2      ║ tune3
              vss                       TAP0   TAP1         TAP2         TAP3
                                         └──────┴─────┬──────┴────────────┘
 iref ── BIASGEN ── bias lines                        isum ── 50 ohm || 100 fF (bench)
```

This is the second cut of the blocks with the third cut of the all-pass stage, sized against the loads of its own drawing. The input splitter drives stage 1 and tap 0 differentially, each stage ends in a flipped-voltage follower pair, each tap slice reaches `isum` through its own cascode, and every bench runs the line in one tuned state: each stage on the code whose core phase at 2 GHz lies nearest 90 degrees. The delay line is drawn in Magic (`layout/delay_line.tcl`), DRC and LVS clean, and every canceller bench simulates its extracted netlist. A Verilog-A model (`model/veetapline.va`, compiled by OpenVAF) gives chip teams a small-signal view with the same pins, and the model benches extract its parameters from block runs at each corner and mismatch sample.

![The drawn delay line](doc/plots/layout.png)

## Results

The figures come from the CI run of commit `24b49d4` (`bash .ci/run` on a fresh clone with `shared/` beside it and an empty HOME, 8 cores, nothing else running), whose sign-off tables they repeat, rounded. Every canceller figure simulates the extracted delay line (capacitance only) with the input splitter, the taps and the bias generator as schematics with estimated wire loads, which is why the sign-off table says "on the schematic". The model rows take the model's parameters from block runs of the same corner and sample in the same run. The rows that are not met stand in `signoff/pending` with their reasons.

Against the earlier runs (`6ae36a5` and `4036738`) only the benches changed: the code fit now bounds the magnitudes inside its solve, the cancellation tones run each state from its own operating point with the trapezoidal rule, and the IIP3 fit carries the second-order products (notes "Cancellation: tone transients against the AC prediction" and "IIP3 bench: fit, window and time step"). The circuits did not change, and every other figure is the same to its printed digits.

| Row | Limit | Worst | Where | Range over corners | Status |
|---|---|---|---|---|---|
| Cancellation, five tones 1.98 to 2.02 GHz, each tone alone at -10 dBm, `tt` | at least 20 dB | 38.6 dB | tt | | met |
| Cancellation, five tones, each tone alone at -10 dBm, every corner, line extracted | at least 20 dB | 38.0 dB | slow_hot | 38.0 to 54.6 (39.2 at `slow_cold`) | met |
| Cancellation on the model, 41 points, worst of 8 mismatch samples | at least 25 dB | 39.5 dB | tt | 39.5 to 41.9 (worst sample of each corner) | met, stretch 30 dB met |
| Model against transistors, each tap's gain at 2 GHz | 0.5 dB, 5 deg | 0.122 dB, 0.36 deg | slow_hot, fast_cold | 0.090 to 0.122 dB, 0.29 to 0.36 deg | met |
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

## Budget against simulation

The error budget (`make budget`) reads the block benches' own figures at each corner from `veetapline/data/blocks.csv`, which `make blocks` regenerates (committed with its generator, `veetapline/blocks.py`). It predicts the stage from its measured admittances (the core at its 90 degree lag gives the geometric mean of g/G and C_F/(C_F + C_p)), the buffer gain and the coupling to the next gate, the tap levels from the input splitter's gain and the stage gain, every tap's full scale from the tap bench's transadmittance per unit of scale, and the noise at `isum` from the taps' own noise ratio and each stage's input-referred noise referred through the level at its input. The table sets the budget's prediction for the built circuit (taps at their top-level scales) beside the simulated worst figure.

| Row | Budget, worst over corners (`make budget`, block table of the third cut) | Simulated, worst (CI run of `24b49d4`, line extracted) | Gap |
|---|---|---|---|
| stage gain, gate to gate | 0.527 at slow_hot (0.545 at tt) | 0.537 at fast_cold (0.547 at slow_hot, 0.556 at tt) | -2 % |
| stage group delay | 104.5 ps at slow_hot | 104.4 ps at slow_hot | 0 % |
| tap full scale | 0.79 mS at slow_hot | 0.93 mS at slow_hot | -15 %, finding |
| noise at `isum`, worst pattern | 53.7 pA/√Hz at fast_cold | 61.3 pA/√Hz at fast_cold | -12 %, finding |
| IIP3, tap 0 path | +10.4 dBm at slow_cold | +8.78 dBm at slow_hot | 1.6 dB high, finding |
| own admittance at `isum` | 3.89 mS at fast_cold | 3.90 mS at slow_hot | 0 % |
| power at `tt` | 34.1 mW | 35.34 mW | -4 % |

The block table now carries the drawn loads as wire-load estimates, and against its own block bench the budget's stage gain is within 0.4 % at `tt` and `slow_hot` (a test holds it within 10 %). The findings:
- Tap full scale: the block bench reads the stage at 0.529 at `slow_hot`, 3 to 5 % below the stages of the extracted line in the canceller (0.547 to 0.558), and tap 3 carries that gap through three stages.
- Noise: a `.noise` run at `fast_cold` with every tap positive, split by device (extracted line, our own copy of the noise bench's deck), gives 51.9 pA/√Hz at `isum` from the line, 26.3 from the taps and 3.0 from the input splitter, against 41, 27.9 and 7.3 in the budget. The taps agree; the line's noise in the canceller is about a quarter above what the stage bench's input-referred noise predicts, and we have not split it by stage. With the second cut's table the two agreed within 4 %, because that table's stage gain was 20 % above the drawn line's and carried more of the line's noise to the late taps.
- IIP3: the budget adds only tap 0 and the splitter, and leaves out the stage 1 path and the splitter's load current on the extracted line.

At the design point (2.3 mS from `rfin` at `slow_hot` on every tap) the budget needs 57.3 mW, and it finds the noise out of reach within 36 mW: 126 pA/√Hz at that point and 50 pA/√Hz even with a noiseless line.

## Layout

`make layout` draws the delay line in Magic from `layout/delay_line.tcl` (one `allpass` drawn once and placed three times, with the wires between the stages and to the tap ports), adds the resistor layers that Magic leaves out of its GDS (`layout/gds_fix.py`), and writes the LVS netlist without the wire-load estimates. The line is 487 × 486 µm. `signoff run signoff/delay_line.toml` finds it DRC clean (KLayout, the kit's deck) and LVS matched, and its extracted netlist (capacitance only, 4186 fF of wiring) stands in every canceller bench. The core pair is a common-centroid row with dummies, the loads and degeneration are interleaved with dummy ends, and C_F is split about the centre line with the two polarities mirrored. The third cut puts the core pair over C_F and spaces the gate and drain tracks from their neighbours. Notes: `doc/notes/layout-delay-line.md`, `layout-parasitics.md`, `layout-cut3-gate-drain.md`, `layout-gencell-options.md`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Magic, KLayout with its Python module, OpenVAF, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, the cancellation bench at the typical corner runs with

```
python3 -m pip install -r requirements.txt && make bench BENCH=cancel CORNER=tt
```

and the tests and the whole check (netlists from the schematics, the drawn line, the Python tests, `signoff run` on every configuration in `signoff/`, and the pending list) run with

```
bash .ci/run
```

which installs what it uses and calls the test command `make ci`. `make ci` also compiles the model.

On a fresh clone of `857c76b` on 8 otherwise idle cores the first command took 402 s: the netlists, the drawn line and the model, then the bench itself, 373 s of wall time and 595 CPU-seconds. `signoff sim` prints the figures and the row verdicts at the end. The bench writes a line per phase into its log as it goes, with the seconds since it started (`build/signoff/veetapline.sim.cancel/spec/cancel/tt/command.log`): the tuned state at 26 s, the bit weights at 75 s, three rounds of code fit at 106 s and the five tones, two at a time, at 373 s.

The CI run of `24b49d4` took 1963 s on 8 cores and 13691 CPU-seconds, against 5065 to 5117 s for the CI of `4036738`. That is still above the aim of 1800 s and 9000 CPU-seconds, which a 2-core machine needs to finish within CI's two hours, and the row `ci-time` in `signoff/pending` carries it (`doc/notes/ci-time.md`). Every bench prints its own wall and CPU time at the end of its log and keeps each ngspice run's CPU time in `usage.txt` beside it, and `python3 -m veetapline.timing RUN/build/signoff/veetapline/spec` gathers them from a whole run.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/netlist/` |
| `make layout` | draws the delay line, mends its GDS and writes its LVS netlist into `build/` |
| `make model` | compiles the Verilog-A model into `build/model/veetapline.osdi` |
| `make model-cards` | extracts the model at the four corners and writes the cards in `model/cards/` |
| `make curves` | the noise at `isum` against tap code at `tt`, results in `doc/records.md` and `doc/plots/noise.png` |
| `make iip3-record` | the IIP3 sweep at `tt`, results in `doc/records.md` |
| `make records` | the long records on the model (cancellation over the band and against leakage strength) at `tt` and `slow_hot`, results in `doc/records.md` |
| `make layout-png` | the layout picture in `doc/plots/layout.png` |
| `make blocks` | runs the block benches at every corner and rewrites the budget's table |
| `make budget` | prints the error budget, and beside it the last whole run's figures where `build/signoff/veetapline/spec/values.csv` exists |
| `make bench BENCH=gd CORNER=slow_hot` | one bench at one corner |
| `make crossed` | the block benches at the crossed corners, outside CI (`doc/notes/crossed-corners.md`) |
| `make ci` | tests, whole sign-off and the pending list |
| `make sweeps` | tune curves at three frequencies and the IIP3 sweep at every corner (long) |
| `make plots` | the datasheet plots from the last whole run, and the noise plot from the `make curves` run |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `inbuf`, `allpass`, `tap` (with its `scale` and `degen` parameters), `biasgen` |
| `spice/` | the levels above: `delay_line`, and `veetapline` with `veetapline_open`, whose loops the stability bench breaks |
| `model/` | the Verilog-A model and its cards, one a corner |
| `layout/` | the drawing script of the delay line, the GDS mend and the picture |
| `benches/` | the block benches and the crossed-corner configuration |
| `veetapline/` | netlister, block table, error budget, benches of the whole circuit, model benches and extraction, measurement, code fit, plots |
| `signoff/` | sign-off configurations (the canceller, the drawn line), the locked limits (copied unchanged) and the pending list |
| `tests/` | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, notes on every design failure and attempt |

The first drafts of the four schematics were placed by drafting scripts from device tables. Those scripts are not part of the project, and the schematics are the sources now.
