# CI time

The whole `.ci/run` of commit 4036738 took 5065 to 5117 s on 8 cores, and its sign-off run about 350 CPU-minutes. A later machine may have 2 cores and CI stops at 120 minutes, so the target is at most 9000 s of CPU for the whole run and at most 1800 s of wall time on 8 cores, with every row, corner, mismatch sample, tone and planted fault that CI ran before.

## Where the time went

We ran the whole `.ci/run` of 4036738 once more on a fresh clone (empty HOME, `shared/` beside it, 8 cores) and sampled every ngspice process's CPU time once a second by its working folder. Other runs of ours shared the machine for most of it (load 5 to 18), so the figures are high, and the `loops` bench at three corners and `noise` at `slow_cold` ran past their 30 minutes and gave no value. The run took 6296 s and 25778 CPU-seconds.

Three costs explain nearly all of it, each measured on the whole canceller with its extracted line:

- An operating point after a change of tap codes started from the node sets of code zero. Where a tap changed sign, or several taps turned on together, Newton failed and ngspice fell back to gmin stepping, source stepping and a transient ramp, up to a few minutes a state at `slow_cold`. The 49 bit-weight states of `cancel` took 25 to 40 minutes there, and the 16 sign patterns of `noise` ran out of time. The loop decks of `loops` were worse off still: their node sets named the closed canceller's nodes, which the open one does not have, so every operating point there went through gmin stepping.
- Every analysis command resets the circuit (unsetup, setup and temperature update of every device), about 1 s, whatever it solves after that, and every deck of the whole canceller takes about 4.4 s to read and expand. A state whose Newton converges in 5 iterations costs 0.08 s more.
- A transient step costs about 50 ms (three Newton iterations of about 16 ms). The 16 `iip3` runs of 6250 steps cost about 340 s each.

## What changed

Operating points:
- Each deck's node sets are made for its own code setting. The nodes of every tap away from code zero come from that tap solved alone at its code (about a second in a circuit of 210 instances, even with gmin stepping), the code pins sit at their levels, and the rest comes from the canceller at code zero. A state with every tap at -63 then converges in 5 iterations at `slow_cold`, against a transient ramp from the node sets of code zero.
- Code zero and the states with one tap on at a positive code share one deck with node sets of code zero (13 to 38 iterations a state at `slow_cold` and in a mismatch sample at `tt`). The states of one tap at negative codes share a deck with node sets of the first of them. A state with several taps on has a deck of its own, because node sets of every tap at +63 did not hold code zero in a mismatch sample at `tt`, nor node sets of code zero every tap at +63.
- The loop decks take the node sets renamed for the open canceller.
- The first operating point of a bench skips direct Newton (`noopiter`), which never converges there; the node voltages are the same to the printed digit.

Fewer decks and analyses:
- `gm` measures the canceller's own admittance at `isum` in the same deck and operating point as the transadmittance, from a second analysis with rfin quiet and 1 A into `isum`; the lone taps do the same by superposition. The lone taps' code sweeps take one deck a sign.
- `gd` runs its three tune sweeps (1.75, 2 and 2.15 GHz) as one analysis a code over a 5 MHz grid that holds all nine points.
- Every other bench sweeps tune codes 4 to 11 first, the codes that the `tuned_code` row allows. The core lag rises with the code, so a stage whose nearest code lies inside them has the code of the whole sweep, and one at an end of them has the other codes swept as well. `model_cancel`, which runs the model at the tuned codes alone, runs its line the same way, and the codes it does not run keep the model's default sections.
- The model's tuned line takes two runs of the whole canceller in place of five: every tap at full scale at once gives each tap's loading from the step of the node ratio at its own node, within 4e-4 of the ratio of each tap on its own at `tt` (`agree` with both beside each other). The model's lone-tap decks hold the bit weights, the DC currents and the noise in one deck.

Transients:
- `iip3` runs the trapezoidal rule at 8 ps in place of gear at 4 ps, which reads every tap within 0.001 dB at `tt` and `slow_cold` (note "IIP3 bench: fit, window and time step"). No window shorter than 19.5 ns holds the figures.
- `cancel` runs each state of each tone from its own operating point with its codes held, with the trapezoidal rule at 4 ps and shorter windows (note "Cancellation: tone transients against the AC prediction").
- `startup` ramps with steps up to 50 ns, runs its margin transients to 11 and 6 ns with the trapezoidal rule at 12 ps, and takes its operating point from the first point of the two-tone run (note "Start-up bench: CPU time").
- `iip3` and `power` keep only the vectors they read.

Every bench now prints its own wall and CPU time at the end of its log, writes every ngspice run's CPU time into `usage.txt` beside it, and `python3 -m veetapline.timing` gathers them from a sign-off run. `.ci/run` prints its wall time and its children's CPU time.

## Before and after
