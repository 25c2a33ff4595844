# Benches: the code sweep of `gm` ran out of time

The CI run of the first cut failed because the `gm` bench of mismatch sample 4 at tt ran past the 1800 s time-out that the bench's ngspice runner then had. Each of the 508 code states was an operating point of the whole canceller, and each started from the code-zero node sets. Those sets are right for every node but the tap's decode, whose gates then take 25 Newton iterations for one flipped slice and up to 250 for several (12 ms each). At the cold corners half of the states fell back to gmin stepping, about 4 s a state. Node sets taken from the state itself would cut that to 4 iterations, but ngspice cannot change them without reloading the circuit, which costs 2.5 s.

The sweep now runs each tap alone, a circuit of 210 instances, and keeps the whole canceller for code zero and the eight full-scale points. Every input and bias pin of the lone tap is driven with the canceller's own node voltage, as operating point and as 2 GHz signal per volt at `rfin`. The bias lines must be driven too: `vbp` carries 1.4 % of the input signal at fast_cold, and the tails turn it into common-mode current, which made the two signs of the lone tap differ from the whole canceller by up to 30 % while `vbp` was held quiet. With it driven, the lone taps' full scale reads 1.187 to 1.199 times the whole canceller's at fast_cold over all four taps and both signs (schematic, `signoff sim ... gm --corner fast_cold`), the share of the signal current that the other taps' switches at `isum` take. A common factor leaves the monotonic count unchanged. The line's loading by the tap is left out, and the line's node voltages moved by under 0.3 % between code zero and full scale in the whole canceller.

The bench prints the two ratios and fails when they leave 0.5 to 2. The ngspice runner no longer has a time-out of its own, so a run is limited by ngspice's iteration counts and by the bench's `minutes` in the sign-off configuration.

A bench now runs its independent ngspice runs two at a time. In the first version of that, the first runs of `iip3` and of the start-up margins each asked for the code-zero node sets at the same moment, so two ngspice runs could write the same `nodesets` deck and log. The CI run of 80c6eb5 passed with it. The node sets are now made under a lock, once per bench, and a unit test that asks from two threads at once fails without the lock. `gm`, `iip3` and `startup` at tt gave the same figures to the printed digit after the change.
