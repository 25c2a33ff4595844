# IIP3 sweep against its time limit

The `iip3_sweep` bench runs 20 transients of the whole canceller on the extracted line, two at a time, and its entry in the sign-off configuration allows it 60 minutes. Run alone with `-j 1` on 8 cores, it took 58 minutes at `tt` and 53 minutes at `slow_hot` (Long records, section IIP3 against input level). Each level takes 10 to 12 minutes, and a slower machine or other runs beside it will push the sweep past its limit, and the sign-off command then fails the run.

We did not change the limit, since that entry belongs to the sweep's owner. To keep `make sweeps` reliable the entry needs about 90 minutes, as the `cancel` and `gm` benches have. `slow_cold` and `fast_cold` were not run, so their times are not known.
