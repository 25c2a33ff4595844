# Cancellation: code fit on unequal signs

The first whole-circuit run of `cancel` at `tt` fitted codes (-20, 63, -52, 61) and predicted only 6.3 dB from the AC bit weights, with three taps at or near full scale.

The cause was the fit, not the range of the taps. It took each tap's full-scale vector as the mean of the positive code and the negated negative code. A tap driven single-ended (tap 0, and through the common mode the others too) is far from antisymmetric: tap 0 gave 2.0 mS at -80 degrees for +63 and 2.97 mS at +119 degrees for -63, so the mean vector pointed 19 degrees away from either sign.

The fit now takes each sign's own full-scale vector. It solves a non-negative least-squares problem for every one of the sixteen sign patterns, keeps the three best starts, and searches +-2 codes per tap around each on the measured bit weights. On the same bit weights it predicts 43.3 dB with codes (-7, 48, 2, 61), and the transient check at `tt` then read 27.7 dB and up.
