# All-pass stage: CMFB amplifier headroom

## What failed
The first CMFB amplifier was one NMOS pair (10u/0.5u) on a PMOS mirror, with its output straight on the trim gates. Broken between cmo and cmg in the block testbench, its loop gain was -16.8 dB at tt and -7.8 to -20.2 dB at the other corners. R_L alone set the drain common mode, which missed vcm by -15.3 mV at slow_hot and +11.4 mV at fast_cold.

## Cause
The drains and vcm sit only 0.25 V below vdd. The pair's sources sat one Vgs (0.50 V) below vcm and its drains one PMOS Vsg (0.66 V) below vdd, so about 90 mV was left across each input device at tt. The output node is also the trim gate, whose level the trim current fixes between about 0.3 and 0.7 V, so the output device had no room either. The trim itself gives only gm·R_L = 0.11 from cmg to the drains, so a working single stage would still need close to 40 dB of its own gain.

## Fix
- The amplifier now has two stages. The NMOS pair (MA, MB) works into a PMOS mirror (MLA, MLB), and a PMOS common-source stage (MO) on a vbn sink (MOT) drives cmo. The trim gate level no longer reaches the pair.
- The mirror devices are 40u/1u in weak inversion (Vsg near 0.5 V) and the input devices stay narrow (4u/0.5u) to keep their Vgs high. A first try with 10u/1u mirrors still left the pair 14 mV inside triode at tt, with 24 dB of loop gain.
- MO is twice MLB and carries twice the current, so the first-stage output rests at the mirror's own level and the amplifier has no systematic offset.
- CCM (500 fF) now sits between cmo and the first-stage output as a Miller capacitor. The loop crosses 0 dB between 3.8 and 9.1 MHz, far below the drain and sense poles near 1 GHz.

Block testbench, stage 2 at tune code 15, from the schematic:

| Corner | Loop gain at 1 kHz | Phase margin | Drain CM error | CMFB current |
|---|---|---|---|---|
| tt | 33.9 dB | 80.7° | +0.01 mV | 82 µA |
| slow_cold | 36.3 dB | 78.1° | -0.03 mV | 75 µA |
| slow_hot | 30.3 dB | 82.6° | -0.43 mV | 75 µA |
| fast_cold | 27.7 dB | 87.6° | +0.36 mV | 90 µA |

With the bias generator's own lines in place of the testbench sources, the loop gain is 32.7 to 35.1 dB and the phase margin 80 to 81° at tune code 0.
