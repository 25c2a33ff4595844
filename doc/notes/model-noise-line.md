# Model: the line's noise at isum reads 12 % low

## What was seen

The agree bench compares the noise at `isum` of the model and of the whole transistor canceller, every tap at +63 and the line tuned. The model reads low at every corner: 53.0 against 58.0 pA/√Hz at `tt`, 46.3 against 51.1 at `slow_cold`, 49.6 against 54.4 at `slow_hot` and 54.7 against 58.3 at `fast_cold` (-6 to -10 %, `signoff sim ... agree`, commits f220c8b and 337717d).

At `tt` we split both by source. The transistors' deck of the agree bench, run again with per-device output, gives 51.0 pA/√Hz from the line, 27.4 from the taps, 2.6 from the splitter, 0.7 from the bias generator and 0.9 from the rest (code-pin resistors and the source). The model's deck, run with its stage noise set to zero and then with its tap noise set to zero, gives 27.9 from the taps and 45.1 from the line, the splitter and the source together.

## What it means

The taps agree within 2 %. The bias generator is not the cause, as we first guessed: its share is 0.7 pA/√Hz. The model's line reads about 12 % below the transistors' line, which is more than the 10 % a model figure may miss without a reason.

The model takes the noise at the splitter output and at each stage output from one `.noise` run of the line in place, every tap at code 0, and solves for the noise that each stage adds at its own output. It then carries that noise forward through the later stages, coherently, to every later tap. Each node's own noise is therefore right by construction. What the model cannot hold is noise that reaches two nodes by other paths than the forward one, for example a stage's core noise that returns to its own gate through C_F and so appears on the previous tap's node as well. We have not traced whether that is the cause.

## Status

Not fixed. The datasheet gives the model's noise beside the transistors' at every corner, and a receiver simulation with the model should add about 12 % to the line's share, or about 10 % to the total at full scale.
