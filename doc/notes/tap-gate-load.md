# Tap gate load and coupling loss

## What failed

The first cut used pair devices of 6 um per unit (718 um per side at scale 1.9, L = 0.13 um), 3.1 pF coupling capacitors and an R_S of 95 ohm. It gave 4.0 mS at 2 GHz at `tt` (schematic) against a target of 5.7 mS, an input capacitance of 595 fF per port and a full-scale phase of -52 degrees.

## Cause

- Each gate carried 750 fF, mostly overlap capacitance, so the coupling capacitor kept only 0.80 of the input at the gate.
- The pair well at vdd added a body transconductance of about 30 % of gm to the source node, which raised the effective degeneration.
- The pair drain junction and overlap capacitance, working against the 1/gm of the on switch, set a pole near 2.5 GHz.

## Fix

- Pair width halved to 3 um per unit, with the well at the source.
- Coupling MIM raised to 48 um x 30 um per unit of scale (4.1 pF at scale 1.9), so 0.90 of the input reaches the gate.
- R_S cut to 12 um long per 0.5 um of width (53 ohm at scale 1.9), so T is near 0.7 instead of 1.5.

This gives 5.59 mS at `tt` and 401 fF per port. Lower T costs linearity, and the full-scale figure at `slow_hot` is still short of 5.7 mS (4.92 mS).
