# Tap full scale under mismatch

The `gm` bench runs five fixed-seed mismatch samples at `tt` for the monotonic row and prints each tap's full scale in both signs. In the whole sign-off run of commit 6ae36a5 (third cut, extracted line) every sample is monotonic, but the full scale of the later taps spreads far more than the taps themselves would explain.

| Sample | Tuned codes | Tap 0 (mS) | Tap 1 (mS) | Tap 2 (mS) | Tap 3 (mS) |
|---|---|---|---|---|---|
| nominal | 6, 6, 6 | 1.37, 1.41 | 1.34, 1.37 | 1.34, 1.35 | 1.31, 1.31 |
| 1 | 5, 5, 6 | 1.42, 1.45 | 1.24, 1.27 | 1.10, 1.11 | 0.93, 0.93 |
| 2 | 6, 6, 6 | 1.38, 1.43 | 1.39, 1.42 | 1.43, 1.43 | 1.40, 1.40 |
| 3 | 6, 6, 6 | 1.36, 1.40 | 1.36, 1.40 | 1.31, 1.32 | 1.33, 1.32 |
| 4 | 5, 5, 5 | 1.36, 1.40 | 1.21, 1.24 | 1.10, 1.11 | 1.02, 1.02 |
| 5 | 7, 7, 6 | 1.36, 1.42 | 1.30, 1.33 | 1.23, 1.25 | 1.20, 1.21 |

Each pair of figures is the positive and the negative sign. Tap 0 stays within 4 % of nominal, and in samples 1 and 4 each further tap loses about the same fraction again, 7 to 10 % a stage. A loss that compounds along the line points at a cause that every stage shares, such as the replica in `biasgen` that sets g·R_L for all three stages, or the follower's shunt device, which rests close to its saturation voltage. We have not traced it. The model's mismatch spread must take the line's gain from such samples, not from the taps alone.
