# IIP3 attempt 1: first cut

The whole canceller reads an IIP3 of 10.78 dBm at `tt`, 9.73 dBm at `slow_cold`, 9.83 dBm at `slow_hot` and 11.79 dBm at `fast_cold` in the `iip3` testbench (tap 3 at +63, the other taps at 0). These come from the schematic. The specification asks for +10 dBm at every corner.

## Where the products come from

We reran the `slow_cold` deck of the testbench and saved the line nodes beside the isum current. The table gives each node's larger IM3 product against its weaker fundamental, and the IIP3 that this ratio would give at `rfin` if everything after the node were linear.

| Node | Fundamental per tone (mV) | IM3 (dBc) | Equivalent IIP3 (dBm) |
|---|---|---|---|
| follower gate (after the attenuator) | 89.6 | -67.5 | 23.7 |
| `buf` (inbuf output) | 74.9 | -47.1 | 13.5 |
| stage 1 output, differential | 34.9 | -39.7 | 9.9 |
| stage 2 output, differential | 16.2 | -38.4 | 9.2 |
| stage 3 output, differential | 9.0 | -38.1 | 9.0 |
| tap 3 gates, differential | 8.5 | -38.1 | 9.1 |
| isum (current) | 44.0 uA | -39.5 | 9.7 |

Most of the product is made before stage 2. The inbuf follower alone would give 13.5 dBm, and stage 1, which takes the full `buf` swing on one input while its other input is at AC ground, brings the line to 9.9 dBm. Stages 2 and 3 see a half and a quarter of that swing and add less than 1 dB between them. Tap 3 sees only 9 mV per tone and adds nothing measurable, so a change in the tap cannot move this row.

Inside stage 1 at `slow_cold` the products split as follows:

| Node in stage 1 | Fundamental per tone (mV) | IM3 (dBc) |
|---|---|---|
| pair gates, differential | 66.9 | -47.2 |
| core drains, differential | 54.4 | -40.7 |
| core sources, common mode | 27.9 | -42.8 |
| follower outputs, differential | 34.9 | -39.7 |

The core pair with its split tails adds the largest part, and its follower adds about 1 dB. The tail drains sit at 0.26 V and swing with the common mode of the single-ended drive, which is a likely cause, but we did not separate the pair from the tails. The core and its tails are copied by the bias generator, so they are not changed here.

Note that each stage has a gain of about 0.47 from gate to gate at `slow_cold`, well below the 0.85 of the gain plan, so the later stages run at small swing.

## Tap 0 at full scale

With tap 0 at +63 instead of tap 3 (same deck, `slow_cold`) the canceller reads 6.5 dBm at 1.77 mS. Tap 0 takes the whole `buf` swing single-ended, so at that position the tap sets the products (`buf` is at -47 dBc, isum at -33 dBc). The `iip3` testbench exercised tap 3 only, so this figure was not covered by any row. The testbench now runs every tap in turn at full scale and takes the worst as the figure.
