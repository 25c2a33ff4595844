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

CPU seconds of each bench at each corner, before (the `.ci/run` of 4036738 described above, ngspice processes only, sampled once a second) and after (the `.ci/run` of 24b49d4 on a fresh clone with an empty HOME and `shared/` beside it, 8 cores and nothing else running, as each bench prints it at the end of its log, `python3 -m veetapline.timing`). Both simulate the extracted line with schematic taps, splitter and bias generator, at the same rows, corners, samples, tones and faults.

| Bench | `tt` | `slow_cold` | `slow_hot` | `fast_cold` | Mismatch samples | In all |
|---|---|---|---|---|---|---|
| `cancel` | 862 → 602 | 1770 → 604 | 663 → 597 | 643 → 586 | | 3938 → 2389 |
| `iip3` | 1114 → 736 | 1179 → 736 | 1197 → 735 | 1171 → 743 | | 4661 → 2950 |
| `gm` | 565 → 163 | 867 → 162 | 265 → 150 | 187 → 151 | five at `tt`: 2369 → 825 | 4253 → 1451 |
| `model_cancel` | | | | | eight a corner: `tt` 152 (four) → 589, `slow_cold` 481 → 695, `slow_hot` 481 → 592, `fast_cold` 622 → 560 | 1736 → 2436 |
| `agree` | 362 → 152 | 662 → 165 | 118 → 151 | 103 → 155 | | 1245 → 623 |
| `startup` | 532 → 171 | 534 → 174 | 531 → 167 | 530 → 161 | | 2127 → 673 |
| `noise` | 421 → 131 | 999 (no value) → 136 | 113 → 132 | 77 → 137 | | 1610 → 536 |
| `loops` | 538 (no value) → 61 | 525 (no value) → 66 | 517 (no value) → 64 | 204 → 64 | | 1784 → 255 |
| `gd` | 73 → 57 | 71 → 61 | 69 → 61 | 73 → 63 | | 286 → 242 |
| `power` | 90 → 81 | | | | | 90 → 81 |
| fault, C_F on the opposite drain (`gd`) | 108 → 44 | 112 → 49 | 92 → 54 | 103 → 48 | | 415 → 195 |
| fault, tap 3 from stage 2 (`agree`) | 449 → 128 | 1083 → 138 | 180 → 138 | 143 → 138 | | 1855 → 542 |
| fault, sign slice (`gm`) | 356 → 140 | 752 → 149 | 258 → 125 | 198 → 147 | | 1564 → 561 |

The before figures are high by the load beside them and low where a bench ran out of time or the sampling missed the start (the first four `model_cancel` samples at `tt`). Wall time of each bench at each corner, from the times of its files before and from its log after (seconds):

| Bench | `tt` | `slow_cold` | `slow_hot` | `fast_cold` |
|---|---|---|---|---|
| `cancel` | 985 → 559 | 2370 → 556 | 627 → 554 | 612 → 542 |
| `iip3` | 1092 → 694 | 1130 → 698 | 1142 → 686 | 1118 → 695 |
| `gm` | 681 → 151 | 1464 → 158 | 309 → 161 | 205 → 160 |
| `agree` | 593 → 134 | 1125 → 150 | 155 → 145 | 137 → 144 |
| `startup` | 989 → 126 | 993 → 121 | 1159 → 109 | 1155 → 106 |
| `noise` | 768 → 134 | no value → 147 | 225 → 151 | 165 → 158 |
| `loops` | 1663 → 101 | 1430 → 104 | 1490 → 91 | 558 → 80 |
| `gd` | 110 → 73 | 110 → 80 | 118 → 78 | 125 → 81 |

No bench at any corner now runs past 12 minutes of wall time. The longest, `iip3` (four transients two at a time) and `cancel` (five tones of two runs, two at a time), take 740 and 600 CPU-seconds, 12 and 10 minutes on one idle core.

The whole run went from 6296 s and 25778 CPU-seconds (with the load beside it; the clean CI runs of 4036738 took 5065 to 5117 s) to 1963 s and 13691 CPU-seconds: 11636 in the benches, 1298 in the planted faults, and the rest in the drawn line's own configuration, the layout, the netlists, the model and the tests. The sign-off run of the canceller kept the 8 cores busy for its 1517 s (11636 CPU-seconds), and the drawn line's configuration, which ran before it, kept only four busy for 194 s. The two configurations now run side by side.

## Against the aim

The aim is at most 9000 CPU-seconds and 1800 s of wall time. The run above missed both. The three largest items:
- `iip3`, 2950 s: sixteen transients of 25 ns, each of about 176 s. No window shorter than 19.5 ns keeps the figures (the bias still settles under the tones), and steps beyond 8 ps change tap 1's printed figure at `tt`.
- `model_cancel`, 2436 s: 32 extractions of the model, each its own sample, about 75 s apiece (the code-zero operating point, the line at eight tune codes, the tuned line twice, and each tap alone).
- `cancel`, 2389 s: about 100 s of bit weights and code fit, and five tones of two runs each, about 87 s a tone at 4 ps. The cancellation note found that 8 ps moves the figures, and 4 ps already leaves about 1 dB of uncertainty at `fast_cold`.

Together they hold 7775 CPU-seconds, and the other benches, the faults and the rest 5900. Meeting 9000 s would take another third off the whole, which we have not found without a larger step, a shorter window or fewer samples, and none of those keeps the figures. The row `ci-time` in `signoff/pending` carries the miss.
