# Code fit: a magnitude beyond full scale was clamped after the solve

The code fit solved each sign pattern by non-negative least squares and then cut any magnitude above 63 to 63. The other taps stayed where the unbounded solve had put them, on the assumption that the clamped tap would deliver its full share. On the specification's own channel at `slow_hot` the unbounded solve asked a tap for more than 63, and the AC check at the fitted codes read 41.2 dB (whole sign-off run of 4036738), against 49.8 dB that the review found with the bound inside the solve.

The fit now solves each sign pattern by bounded least squares (`scipy.optimize.lsq_linear`, magnitudes 0 to 63), so that a tap at full scale leaves the others to take up what it cannot reach, and then searches +-2 codes per tap around the best starts as before. The tests put one tap at 8 % of the others' strength, first tap 1 and then tap 2: the weak tap must sit at full scale, the others must move, and the fit must cancel at least 6 dB better than the clamp on the same weights. An empty, misshapen, non-numeric or all-zero weight table, or one with a NaN, fails.

In the CI run of 24b49d4 the fit at `slow_hot` takes codes (-32, 63, 14, 19), tap 1 at full scale, and the AC check reads 49.75 dB; the transient tones read 38.0 to 40.1 dB, against 33.6 to 43.5 dB before. At the other corners the bounded fit chose the same codes as the clamped one in 4036738.
