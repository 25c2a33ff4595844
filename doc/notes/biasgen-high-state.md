# biasgen: second stable state at high vbn

## What failed
With the supply ramps the replica loop settled at vbn = 0.50 V, but `.op` on the same bench found a second solution with vbn = 1.12 V and the replica drains at 0.14 V (tt).

## Cause
At about twice the nominal tail current the replica drains fall below the pair's gate minus Vth. The pair enters triode, its gain collapses, and the comparison asks for more current, so the loop holds itself there.

## Fix
We added a current limiter on the loop output:

- MQ1 copies the tail current (cascoded by MQ5 so that its Vds matches the core tails), and MQ2 and MQ3 mirror it into node `q`.
- MQ6 sinks 26 uA from `q`, which is 1.3 times the 20 uA reference. RQ (50k) sets the limiter gain.
- Above the threshold `q` rises and MQ4 pulls `rpo` down harder than the 10 uA that the amplifier can source.

A first version compared the current against Vth of MQ4 through a resistor alone. Its threshold moved with the corner and still left a stable state at vbn = 0.72 V at slow_cold, so the current reference was added.

## Check
- A DC sweep of vbn with `rpo` tied to `rpg` shows exactly one zero of the output current at each of the four corners.
- `.op` and both ramps agree at every corner.
- A transient started at vbn = 1.1 V returns to the operating point at every corner.
