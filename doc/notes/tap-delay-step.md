# Step of the tap delays

The step from one tap to the next is the delay of the stage between their ports, so it follows the stage's group delay with the tap ports' own loads on the follower. In the whole sign-off run of commit 6ae36a5 (extracted line, third cut) the steps are 91.8 to 102.1 ps. Only the step from tap 1 to tap 2 at `slow_hot` misses the 100 ps limit, by 2.1 ps, while the same stage's group delay reads 104.4 ps against 88.

| Corner | Tap 0 to 1 (ps) | Tap 1 to 2 (ps) | Tap 2 to 3 (ps) |
|---|---|---|---|
| `tt` | 93.5 | 96.7 | 92.3 |
| `slow_cold` | 93.7 | 97.6 | 92.8 |
| `slow_hot` | 97.5 | 102.1 | 96.2 |
| `fast_cold` | 93.2 | 95.4 | 91.8 |

At the tuned code the core gives about 1/ω (79.6 ps), and the flipped-voltage follower adds 15 to 25 ps into about 630 fF of next-stage, tap and wire load, most at `slow_hot`. Every attempt at the step has been an attempt at that follower lag:

| Record | What was tried | Step or stage delay reached |
|---|---|---|
| `allpass-cut2-attempt-1.md` | flipped-voltage follower in place of the plain follower | follower 13.7 ps against 18 ps into 535 fF at `tt` (block testbench) |
| `allpass-cut2-attempt-2.md` | lead capacitor across R_S | stage 90.5 ps at `tt`, at the cost of 0.12 of gain (block testbench) |
| `allpass-cut2-attempt-3.md` | half the pair, the follower at its full current budget | stage 94.6 to 97.7 ps at `tt` and 105.4 ps at `slow_hot` (block testbench) |
| `allpass-cut3-attempt-3.md` | third cut against the drawn loads | step 86.7 to 103.6 ps at `slow_hot` (`gd`, extracted line) |
| `allpass-follower-attempt-3.md` | higher follower output level | step 102.10 to 101.78 ps at `slow_hot` (`gd`, extracted line) |

The follower's lag scales with its load over its transconductance. Taking the 2.1 ps off at `slow_hot` needs about a tenth less lag, which is about a fifth more follower current in all three stages (about 1 mW), and the canceller draws 35.34 of its 36 mW at `tt`. A lighter tap input is the other way, but the tap's input capacitance is set by the pair that gives its full scale, which is also missed. The row stays in the pending list with its figure.
