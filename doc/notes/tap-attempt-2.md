# Tap attempt 2: input capacitance

We cut the gate load per mS by running the pair at twice the current density and by lowering R_S to hold the full scale. The intrinsic gate capacitance and the overlap both scale with the total width, so a narrower pair with shorter fingers gives more gm per fF. The linear input range of a split-tail pair is set by I/G, so with the tail current and G unchanged the IIP3 share of the tap should hold, but this was not simulated here.

- Pair 1.5 um per unit (was 3 um), two fingers per unit, L = 0.13 um.
- R_S 6.5 um long per 0.5 um of width (was 12 um), about 28 ohm at scale 1.9.
- Switches 2.4 um per unit (was 1.6 um).
- The vbt replica follows the pair density: sg13_lv_pmos W=2u L=0.13u ng=2 (was W=4u) at 20 uA, still 0.31 V below vdd at its source.

The coupling capacitor already has its bottom plate (minus) on the driven side. The kit's MIM model carries no bottom-plate parasitic, so that choice does not show in simulation.

## Steps

With the 1.6 um switches the denser pair had only 8 mV above Vdsat at `slow_hot` and 5 mV at `slow_cold` (isum at 0.3 V). Widening the switches lowers their Vsg and the pair drain with it, which restores the margin. A pair of 2 um per unit with R_S at 9 um was also run: 5.68 mS and 306 fF at `tt`, 22 mV pair margin at `slow_hot`.

## Result

Schematic, scale 1.9, full scale per sign, noise at +63:

| Corner | Full scale (mS) | Cin per port (fF) | mS per fF | Noise (pA/rtHz) | Pair margin (mV) | Tail margin (mV) |
|---|---|---|---|---|---|---|
| tt | 5.70 | 246 | 0.023 | 18.3 | 149 | 71 |
| slow_hot | 4.99 | 246 | 0.020 | 19.4 | 43 | 31 |
| slow_cold | 5.55 | 250 | 0.022 | 17.2 | 36 | 74 |

This is kept. The input capacitance falls by 155 fF per port for no loss of full scale, which the follower of each all-pass stage gets back as gain. The bias generator must build vbt from the narrower replica.
