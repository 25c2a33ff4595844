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

RESULTS_TABLE

## Budget against simulation

The error budget (`make budget`) works from the plan's equations and a device table of the kit's transistors, before any cell is sized. Its design point assumes 20 fF at each core drain and a follower gain near 0.88. The cells as drawn have about 85 fF there and a follower of 0.65 to 0.69 with its body at vss, so the line loses about half its signal per stage and the budget and the circuit part ways on every figure that depends on the line gain.

BUDGET_TABLE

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
