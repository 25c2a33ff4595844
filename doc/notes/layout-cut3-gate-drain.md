# Layout: gate and drain loads of the third cut

The second-cut drawing put about 90 fF on each core gate and drain. We changed the floorplan in two steps and measured each in the whole canceller (`gd` bench on the extracted line, `tt`) with the second-cut `allpass` and `biasgen`. Loads are the extracted capacitances on the nets of stage 2, summed per net.

## Step 1: device row aligned over the capacitor row

The device row (312 µm) was drawn from the left edge, so the core pair stood at x = 109 µm while C_F stood at the centre of the 457 µm capacitor row. The n gate track then ran 338 µm from the pair to the n input capacitor. The script now moves the centre group (pair, loads, degeneration, common-mode loop) so that the pair sits over C_F, and the n group to the east end of the capacitor row. The cell keeps its width.

## Step 2: gate and drain tracks spaced from their neighbours

The tracks of `gp`, `gn`, `dp` and `dn` keep 2 µm to the tracks on either side (0.76 µm before). The channel grows by about 10 µm. In the second cut a wider pitch on every track lengthened every stub and raised the loads; spacing only the four core tracks does not.

## Results

| Drawing | `gp` | `gn` | `dp` | `dn` | `bp` | `o1p` | Stage gain | Stage delay (ps) | ωτ at code 0 |
|---|---|---|---|---|---|---|---|---|---|
| second cut | 91.1 | 91.2 | 87.1 | 89.3 | 40.9 | 98.7 | 0.564 to 0.574 | 91.5 to 99.8 | 0.80 to 0.86 |
| step 1 | 90.3 | 86.1 | 90.8 | 87.2 | 40.9 | 98.7 | 0.566 to 0.575 | 91.5 to 99.4 | 0.80 to 0.86 |
| step 2 | 80.2 | 83.7 | 84.1 | 85.7 | 41.8 | 101.8 | 0.571 to 0.578 | 91.0 to 99.4 | 0.80 to 0.85 |
| step 2 with the 21 fF C_F of the third-cut cell | 79.2 | 82.8 | 83.7 | 85.0 | 41.8 | 101.8 | 0.556 to 0.563 | 90.9 to 99.1 | 0.61 to 0.65 |

Both steps are DRC and LVS clean (`signoff run signoff/delay_line.toml --only drc,lvs`). The stage is now 458 by 156 µm and the line 495 by 486 µm (240 610 µm²).

- Shortening the n tracks by 100 µm took only 5 fF off `gn`. With the kit's extraction rules a 0.24 µm metal3 track costs about 0.06 fF/µm of fringe to substrate and 0.05 fF/µm to each neighbour at 0.76 µm, so a 200 µm track accounts for 15 to 35 fF of the 85 fF.
- The rest is spread over about a dozen connections per net (metal4 drops of 20 to 25 µm through the channel, metal6 risers of the capacitor plates, drain bars over the source and gate metal2), each 1 to 3 fF. A large further cut needs a floorplan in which every connection of `g` and `d` lies within a few tens of microns of the pair, which we did not draw.
- Most of what step 2 took off the neighbours went to substrate, since the fringe of a lone track is larger.
- The capacitor plate riser now searches at least 3 µm either side of a plate, because a C_F piece below about 4.8 µm a side found no free place for its top plate.
