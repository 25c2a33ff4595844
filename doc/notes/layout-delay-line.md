# Layout: the drawn delay line

The delay line is drawn in Magic by `layout/delay_line.tcl`, which places the kit's device generators one by one and writes every wire itself. Sizes and connections are read from the schematic netlists (`allpass` from the xschem cell, the three stages from the line's SPICE level), so a resized device needs no edit of the script, and a device of the schematic that the script does not place stops the run. `make layout` draws the line from an empty folder, adds the resistor layers that Magic leaves out of its GDS, and writes the LVS schematic without the wire-load estimates.

## Floorplan of one stage

The stage is 458 by 146 µm. From top to bottom it holds a row of devices, the main wiring channel, a row of MIM capacitors, a short channel for the tune bank and the bank's switches and resistors.

- The main channel holds one metal3 track per net at a 1.0 µm pitch (0.24 µm wide, vdd and vss 1.6 µm wide). Device terminals come down to their track on metal4, capacitor plates come up on metal5 (bottom plate) or metal6 (top plate). The script records every metal4 piece and stops when two pieces of different nets would touch.
- Each track of the signal path (`inp`, `outp`, `gp`, `dp`, `bp`, `fp`, `sp`, their n twins and `cm`) lies between two quiet tracks (supplies, bias lines, tune pins, loop nodes), so the p and n nodes do not couple to each other.
- Every transistor has its own guard ring. Drains rise on metal3 to a bar above the device, sources fall on metal2 to a bar below, the gate leaves to the left on metal2, and the body is taken from the right side of the ring.
- The p side is on the left and the n side mirrors it on the right. Ports of the n side of the signal path (`inn`, `outn`) leave the channel at the right edge, every other port at the left edge.
- The follower `MF` of each side sits in its own p-well (nBuLay under the device, an n-well ring on vdd around it, the generator's p+ ring on the follower's output), since the schematic puts its body on its source.
- The switch and the two rhigh resistors of every bank bit stand under that bit's two capacitors. Their middle nodes (`xp0` to `yn3`) run in the short channel below the capacitors and never reach the main channel, and the switch gate rises to its tune track through the gap between the two capacitors.

## Matching

| Group | Arrangement |
|---|---|
| Core pair `MP`, `MN` | each split in two pieces of two 5 µm fingers, one row D A B B A D, with a two-finger dummy at each end (drain, gate and source on vss) |
| Loads `RLP`, `RLN` and degeneration `RS` | each split in two rppd of half width, one row D P N S S N P D, with a load-sized dummy at each end (ends shorted, on vss) |
| `C_F` | each side split in two, one row P N (`CCM`) N P about the centre of the capacitor row |
| Tune bank | the four bits of each side in a row (bit 3 outermost), the n side the mirror of the p side about the centre |
| Input and level-shift capacitors | split into pieces of at most 30 µm a side (the generator's limit) and hung in pairs under each other |

## Line

The three stages are stacked with stage 1 on top, 155 µm apart (the stage height rounded up, and 8 µm). Shared nets (vdd, vss and the bias lines) run on metal4 spines at the left edge, the inter-stage nets on spines at the left (`o1p`, `o2p`) or right (`o1n`, `o2n`) edge with 4 µm spaces around them. The ports of one stage alone (`inp`, `inn`, `o3p`, `o3n`, the loop ports and the tune pins) end in a metal3 pin outside the spines. Every port of `delay_line` is labelled in the top cell, in the order of its SPICE subcircuit.

| Figure | Value |
|---|---|
| Line size | 494 by 456 µm (225 530 µm²) |
| DRC (kit KLayout deck) | clean |
| LVS (Magic extraction and netgen, sizes within 1 %) | clean |
| Extracted wiring capacitance (`delay_line.wiring_fF`) | 3 992 fF |

The extracted loads on the nodes of stage 2 and the stage-delay row are in the note on the extracted parasitics.

## Not drawn or not matched

- The core pair is common-centroid in one dimension only. The tails, followers, switches and the common-mode loop are single devices, matched only by the mirror of the two sides.
- There are no dummy capacitors around the MIM array, and the bank capacitors are mirrored rather than interleaved.
- Density fill and antenna rules were not run.
- The C_F fault swaps the first half of C_F on both sides in every stage, because the three stages are one cell.
