Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the
requirements and the plan. Each finding below comes with the case that broke the plan, its severity,
the fix taken, and the test or run that now covers it. A second round of cases (S1 to S4) came after
the first cut was planned and is kept in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - C_F from gate to its own drain makes each stage input look like g·A beside C_F at ωτ = 1. Driven
       straight from the previous core, the three stages gave 62, 45 and 80 ps and tap 3 fell to 0.84 mS.
       A cross-coupled C_F is neutralisation and gives no delay at all.
     - high
     - Each stage ends in a source-follower pair that drives the next coupling capacitor and the tap, so
       every core sees the same small load and the three stages are one cell.
     - ``gd`` (each stage in the line with its real load), ``gm``, the project's tap-delay row, and the
       planted fault that moves C_F to the opposite drain.
   * - R2
     - A single-drain tap needs gm/Id of 29.5 for 5.9 mS at loop gain 2 on 1.2 mA, above the weak
       inversion limit, so tap 3 read 1.1 to 1.4 mS.
     - high
     - Taps are sized from gm/Id at 85 C and scaled to their place on the line (one cell with a scale
       parameter). A second drain through a mirror was not taken because it needs ``isum`` biased well
       above ground and adds mirror noise.
     - ``gm`` at ``slow_hot`` (``full_scale_ms``) and the error budget's tap table.
   * - R3
     - With the planned currents the noise at ``isum`` came to 40 to 51 pA/√Hz at ``slow_hot``.
     - high
     - Budgets now start from the power limit, and the error budget recomputes noise from the kit's
       device table before sizing. Noise is the first risk, and the row stays pending with three
       recorded attempts if no point within 36 mW meets it.
     - ``noise`` and ``make budget``.
   * - R4
     - The least currents that met the planned noise and IIP3 shares added up to about 71 mW.
     - high
     - The reference follower is gone (stage 1 and tap 0 take an AC ground on ``inn``). The budget is
       28.6 mA at 1.2 V and names the row at risk.
     - ``power`` and the budget's power line.
   * - R5
     - At ``slow_cold`` the core stack left 0.09 V of margin, less than the 0.17 V that two -10 dBm
       tones with the single-ended common mode need.
     - high
     - Every stage input is AC-coupled to its own bias, and the line pair uses L = 0.35 µm or more.
     - ``iip3`` at ``slow_cold``, and the project's ``signal_margin`` row: ``startup`` prints the least
       Vds - Vdsat of every signal device of the line and the input buffer under two -10 dBm tones
       (the row) and under one 0 dBm tone (printed, no row). The row is missed at ``slow_hot``
       (-0.037 V on the stage 1 follower sink) and listed as pending.
   * - R6
     - The leakage channel in every bench moved tap 3 between 1.59 and 3.64 mS with the sign, and the
       IIP3 fundamental by 4.3 dB.
     - medium
     - Only ``cancel`` carries the leakage channel. ``gm`` prints the transadmittance at code zero.
     - ``gm`` (``zero_code_ms``).
   * - R7
     - The best tune code chosen by the nearest -90° always picked an end code and read 70.2 ps on a
       perfect stage.
     - medium
     - The best code is the one with the largest measured group delay at 2 GHz.
     - ``gd`` and its unit test on a known all-pass.
   * - R8
     - With the tune MSB open, or with taps 0 and 1 alone, every row still passed.
     - medium
     - Project rows at every corner: ωτ at code 0 at most 0.76, at code 15 at least 1.47, and tap
       delays that step by 60 to 100 ps. The sign fault sits in a slice that the sweep uses.
     - ``gd`` (``tune_low``, ``tune_high``, ``tap_delay_step``) and the planted sign fault.
   * - R9
     - The CI time was undercounted at about 171 CPU-min.
     - medium
     - The model-moving fault will fail ``model_phase``, not ``model_cancel``. CI wall time is recorded
       in the README with each run.
     - The CI time in the README.
   * - R10
     - Four tune bits over ωτ 0.6 to 1.6 step by at least 6.8% and up to 11%.
     - low
     - The claim was corrected. The fit absorbs an 11% step.
     - ``gd`` prints ωτ at codes 0 and 15.
   * - R11
     - Switched C_F segments sit near 0.65 to 0.94 V, leaving an NMOS switch 0.2 to 0.5 V of drive
       against a Vth near 0.6 V at ``slow_cold``.
     - low
     - Transmission gates in the bank, with their junctions counted in C_p.
     - ``gd`` at ``slow_cold`` (ωτ at code 15).
   * - R12
     - A ramp checked only against its own operating point cannot see a loop that settles wrongly in
       both, nor a late reference.
     - low
     - A second ramp with iref 1 µs late. Both ramps are compared with the operating point and with each
       other. A comparison with the budget's node values is not built yet (listed as pending).
     - ``startup``.
   * - R13
     - +63 on all taps lets correlated line noise partly cancel.
     - low
     - Superseded by S2: the locked noise figure is now the worst of the sixteen sign patterns.
     - ``noise``.
   * - S1
     - With R_L = 360 Ω and g = 2.5 mS at 85 C the line alone gives about 32 pA/√Hz through tap weights
       of 4.1, 6.8 and 5.7 mS, and the taps 27 pA/√Hz, so the total is at least 42 pA/√Hz.
     - high
     - The error budget now adds loads, pair, degeneration, tails, followers and taps from the kit's
       device table. It finds no design point within 36 mW that meets the noise limit (the least is near
       59 pA/√Hz). The noise row stays pending with its recorded attempts.
     - ``make budget`` and ``noise``.
   * - S2
     - The locked noise figure taken at +63 on all taps lets stage 1 and the buffer noise cancel. With
       tap 3 at -63 the plan's own numbers reach about 37 pA/√Hz.
     - high
     - ``noise.isum_pa`` is the largest of the sixteen sign patterns at full-scale magnitude. The
       all-positive figure is printed beside it. The budget uses the worst pattern.
     - ``noise``.
   * - S3
     - The core gain is C_F/(C_F + C_p) = 0.91, not 0.95, and an NMOS follower with its body at vss
       gives about 0.78 against the next core's 2.3 + j2.5 mS. Tap 3's level falls near 0.24 and the taps
       then need about 42 mW.
     - high
     - The budget uses the real core gain, the follower's real load and the coupling capacitor's
       division. Its point takes larger coupling capacitors and more follower current. The power and
       full-scale rows are judged on transistors.
     - ``make budget``, ``gm`` and ``power``.
   * - S4
     - Drawing ``allpass`` alone leaves the joined line (bias lines, seams, wires between stages and to
       the taps) out of DRC, LVS and extraction.
     - medium
     - The layout is drawn as ``delay_line``, the three stages with all their wires, and its extraction
       will stand in every row that says "delay line extracted". No layout exists yet.
     - Listed as pending until the line is drawn.
