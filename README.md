# veetapline

veetapline is an RF self-interference canceller for a full-duplex transceiver on IHP SG13G2 (sg13_lv devices, 1.2 V +-5 %, -20 to 85 C, 1.7 to 2.2 GHz). It samples the transmitter coupler at `rfin`, delays the sample along a true-time delay line of three gm-RC all-pass stages, weights the four line taps with signed 6-bit transconductors, and sources the sum into the LNA input node `isum`, where it cancels the transmitter leakage. Tap and tune codes are pins, and the chip team calibrates them.

```
 rfin ──[R_A1]──┬── PMOS follower ──┬──||── ALLPASS1 ──||── ALLPASS2 ──||── ALLPASS3
  50 ohm      R_A2                  │         │ tune1         │ tune2         │ tune3
              vss                  TAP0      TAP1            TAP2            TAP3
                                    └─────────┴───────┬───────┴───────────────┘
 iref ── BIASGEN ── bias lines                        isum ── 50 ohm || 100 fF (bench)
```

## Results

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

## Budget against simulation

The error budget (`make budget`) works from the plan's equations and a device table of the kit's transistors, before any cell is sized. Its design point assumes 20 fF at each core drain and a follower gain near 0.88. The cells as drawn have about 85 fF there and a follower of 0.65 to 0.69 with its body at vss, so the line loses about half its signal per stage and the budget and the circuit part ways on every figure that depends on the line gain.

| Figure | Budget (design point, `make budget`) | Simulated, schematic, CI run above |
|---|---|---|
| stage gain, gate to gate, `tt` | 0.75 | 0.46 (allpass block bench, real tap loads) |
| stage group delay at the largest-delay code | 79.6 ps (ideal all-pass at ωτ = 1) | 92.5 to 101.1 ps |
| tap full scale from `rfin` | 2.2 mS each tap (target) | 0.28 mS (tap 3, `slow_hot`) to 3.31 mS (tap 0, `fast_cold`) |
| power at `tt`, 1.2 V | 34.4 mW | 35.2 mW |
| noise at `isum`, worst sign pattern | 58.6 pA/√Hz at `slow_hot` | 30.9 to 34.5 pA/√Hz |
| IIP3 | +12.2 dBm (tap 3 path) | +5.6 dBm (tap 0, `slow_hot`) to +10.0 dBm; tap 3 alone +9.7 to +11.8 dBm |
| cancellation, transistor row | 29.0 dB | 17.4 dB (`slow_hot`) to 51.1 dB (`fast_cold`), 39.6 dB at `tt` |
| cancellation, model row | 30.6 dB | not measured (no model yet) |

The noise meets its limit in the circuit while the budget says it cannot, because the circuit's taps 1 to 3 reach far less transadmittance than the budget's 2.2 mS, so less line noise reaches `isum`. The same shortfall is why the cancellation fails at `slow_hot`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, the cancellation bench at the typical corner runs with

```
python3 -m pip install -r requirements.txt && make bench BENCH=cancel CORNER=tt
```

and the tests and the whole check (netlists from the schematics, the Python tests, `signoff run` on every configuration in `signoff/`, and the pending list) run with

```
bash .ci/run
```

which installs what it uses and calls the test command `make ci`.

The CI run above took 1168 s (19.5 minutes) on 8 cores and 148 CPU-minutes. On a 2-core machine we expect about 75 minutes from that CPU time, which we have not run. The `gm` bench takes full scale from the whole canceller and sweeps all 127 codes on each tap alone, driven with the canceller's own node voltages (see `doc/notes/gm-bench-time.md`), and a bench runs its independent ngspice runs two at a time.

| Target | What it does |
|---|---|
| `make netlists` | netlists the xschem leaf cells into `build/netlist/` |
| `make budget` | prints the error budget and its design-point search |
| `make devices` | regenerates the device table of the budget from `.op` runs |
| `make bench BENCH=gd CORNER=slow_hot` | one bench at one corner |
| `make ci` | tests, whole sign-off and the pending list |
| `make sweeps` | tune curves and the IIP3 sweep at every corner (long) |
| `make plots` | the datasheet plots from the last whole run |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells: `inbuf`, `allpass`, `tap` (with its `scale` parameter), `biasgen` |
| `spice/` | the levels above: `delay_line`, and `veetapline` with `veetapline_open`, whose loops the stability bench breaks |
| `benches/` | the power deck and the block benches |
| `veetapline/` | netlister, error budget, device table, benches of the whole circuit, measurement, code fit, plots |
| `signoff/` | sign-off configuration, the locked limits (copied unchanged) and the pending list |
| `tests/` | unit tests, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, notes on every design failure and attempt |

The first drafts of the four schematics were placed by drafting scripts from device tables. Those scripts are not part of the project, and the schematics are the sources now.
