# IIP3 sweep against its time limit

The `iip3_sweep` bench runs 20 transients of the whole canceller on the extracted line, two at a time, and its entry in the sign-off configuration allows it 60 minutes. Run alone with `-j 1` on 8 cores, it took 58 minutes at `tt` and 53 minutes at `slow_hot` (Long records, section IIP3 against input level). Each level takes 10 to 12 minutes, and a slower machine or other runs beside it will push the sweep past its limit, and the sign-off command then fails the run.

The entry now allows 90 minutes, as the `cancel` and `gm` benches have. `slow_cold` and `fast_cold` were not run, so their times are not known. `make sweeps` now writes each corner into its own folder, because `signoff sim` empties the folder it writes and each run would otherwise remove the one before it, and a whole sign-off run with it.
