# biasgen: loop margin lost behind the vbn filter

## What failed
With a 150k series resistor between `rpg` and `vbn`, the Tian probe gave 45.9 degrees of phase margin at tt, at a unity-gain frequency of 13 MHz.

## Cause
The loop's dominant pole used to sit on the line load, which was joined to `rpg` through 2k. Behind 150k the line load no longer counts, and `rpg` carries only the replica and copy gates.

## Fix
We placed a 2 pF MIM (CC) from `rpg` to vss. The unity-gain frequency is now 1 to 3.5 MHz and the margin is 83 to 108 degrees over the four corners. The vbn filter stays outside the loop, so its own values do not affect the margin.
