Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the
requirements and the plan. Each finding below comes with the case that broke the plan, its severity,
the fix taken, and the test or run that now covers it. A second round of cases (S1 to S4) came after
the first cut was planned and is kept in the same form. A third round (R14 to R25) was held on the first
transistor cut, and a fourth (R26 to R29) on the second plan that came out of it. A fifth round
(R30 to R37) measured the second cut with probe decks on copies of the sign-off netlists, and a sixth
(R38 to R42) reviewed the third plan. Findings whose fix is the third cut name the row that will cover
them once that cut lands; until then the row stands in the pending list.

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
     - Superseded by R14 and R27: the tuned code is now chosen by core phase.
     - ``gd`` and the unit tests of the tuned code.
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
   * - R14
     - The benches took each stage at its largest-delay code, which was also its code of least gain (stage 2
       at ``tt``: 93 ps at 0.46 at code 10, against 78 ps at 0.79 at code 0).
     - high
     - One tuned state for every bench: each stage on the code whose core phase at 2 GHz lies nearest 90°.
       The bank is re-centred so that this code lies in codes 4 to 11.
     - ``gd`` (project rows ``tuned_code``, ``stage_gain``, ``band_low_phase``, ``band_high_phase``) and the
       unit tests of the tuned code. The second cut's tuned code fell to 2 on the extracted line; the third
       cut (fixed C_F of 21 fF) holds it at 5 to 8 on the extracted line, and ``tuned_code`` is met.
   * - R15
     - About 133 fF at each core drain against a C_F of about 31 fF held the core at 0.27 to 0.31 at code 0.
     - high
     - C_p budget of 50 fF at the tuned code, off bank segments of at most 10 fF, a smaller buffer gate.
     - ``allpass_block`` prints ``cp_ff`` (167 to 193 fF with the drawn loads as estimates). The project row
       ``stage_gain`` reads 0.537 to 0.592 on the extracted line, whose drawn gate and drain nets carry
       about 65 fF each, and is pending after three recorded attempts.
   * - R16
     - The replica held g·R_L at 1.22, a DC gain, so the core's zero sat far above its pole (1.23 at 10 MHz,
       0.78 at 2.5 GHz).
     - high
     - The replica holds the designed all-pass ratio.
     - Project row ``band_gain`` (each stage within ±1.5 dB over 1.75 to 2.25 GHz), met on the extracted line
       at every corner.
   * - R17
     - Each bank segment added feed-forward capacitance with no matching drain load, so codes 11 to 15 lowered
       both delay and gain.
     - medium
     - Each segment switches C_F and a drain load in the same ratio.
     - ``band_low_phase``, ``band_high_phase`` and ``tune_high``.
   * - R18
     - The NMOS follower gave 0.63 at -25° into 702 fF ‖ 3.2 mS and added 18 ps.
     - high
     - An unloaded buffer with more gain per current, targets 0.85 and 8 ps.
     - ``allpass_block`` (``buffer_gain`` 0.92 to 0.98, ``buffer_delay_ps`` 14.4 to 24.9 against 8 with the drawn loads), the rows
       ``stage_gain`` and ``group_delay``, both pending.
   * - R19
     - Every slice's steering switches sat on ``isum``: 1.0 to 1.22 pF, a factor 0.77 at -40° on every tap.
     - high
     - One output cascode per slice, steering behind it.
     - Project row ``isum_admittance`` (2.5 mS at every code state of ``gm``). The first cut read 13.2 mS and the
       cascoded tap 3.83 to 3.90 mS, so the row is pending after three recorded attempts.
   * - R20
     - 380 fF on each tap source node: 43 fF of input per mS and 3.7 × 4kT·G of noise.
     - medium
     - Lighter tails, targets 25 fF per mS and 2.5 × 4kT·G.
     - ``tap_block`` (``cin_ff``, ``noise_ratio``), read by the budget.
   * - R21
     - The single-ended drive put 0.18 to 0.89 of common mode per differential volt into stage 1 and split
       tap 0's signs by 26°.
     - medium
     - A split-load phase splitter drives stage 1 and tap 0 differentially, at the first cut's current, and
       tap 0 takes three times the degeneration.
     - ``iip3`` with tap 0 at full scale: met at ``tt`` and ``fast_cold``, pending at the slow corners.
   * - R22
     - MIM bottom plates have no model: about 19 fF per coupling capacitor and 26 fF per tap coupler.
     - low
     - Estimated in the wire loads until the line is extracted.
     - The wire loads of the schematics.
   * - R23
     - The budget assumed 20 fF of C_p and predicted 0.75 per stage where the circuit gave 0.46.
     - medium
     - The budget reads the block benches' measured figures per corner (``make blocks``).
     - Unit test of the stage agreement on the committed block table (10 % at ``tt`` and ``slow_hot``).
   * - R24
     - A buffered gm-RC stage tops out near 0.7, since the driver's own input capacitance lands in C_p.
     - high
     - Targets of 0.65 per stage, taps sized for 2 mS at ``slow_hot`` with margin, noise named the row most
       at risk.
     - Rows ``stage_gain`` and ``tap_full_scale``.
   * - R25
     - The AC check predicted 53.7 dB and the -10 dBm transients measured 39.6 dB.
     - medium
     - None to the bench, which judges by the transient. The budget counts compression.
     - ``cancel`` (``ac_min_db`` beside ``min_db``).
   * - R26
     - The noise budget left out the line: stage 3's noise alone reaches tap 3 as about 37 pA/√Hz.
     - high
     - The budget refers each stage's noise through the level at its input to every tap it feeds, and names
       the noise row out of reach within 36 mW.
     - ``make budget`` (unit tests of the noise terms) and the ``noise`` row, pending after three recorded
       attempts at the split of current.
   * - R27
     - A tune code chosen by the delay it is judged on passes a core far from τ = 1/ω.
     - high
     - The tuned code is chosen by core phase and the whole stage is judged there.
     - Unit tests of the tuned code (both orders, and a larger delay elsewhere) and the ``group_delay`` row.
   * - R28
     - 24 to 26 mS of gate transadmittance at 0.6 mA per mS overruns the taps' 13.5 mA.
     - medium
     - The budget derives tap current from the tap bench's current per mS at 85 C and tap 0's IIP3 floor.
     - ``make budget`` (tap design table) and unit tests of the IIP3 floor.
   * - R29
     - A shared cascode that carries only the selected current changes each tap's gain with its code.
     - medium
     - One cascode per binary slice.
     - ``tap_monotonic``, the ``isum_admittance`` row, and the model's ``agree`` bench, which sums the bit
       weights at +63, -63, +31, -32, +21 and -42 on every tap and meets the transistors within 0.12 dB
       and 0.33 degree at every corner.
   * - R30
     - A tap uses half of its pair (one drain to ``isum``, the other to vss) and holds its current, not
       its transadmittance, over corners: 1.22 to 1.37 mS per mA at ``tt`` and 1.10 to 1.22 at
       ``slow_hot``, so 2 mS on every tap at ``slow_hot`` would take 29.8 mA at ``tt``.
     - high
     - Third cut: the dumped drain reaches ``isum`` through a mirror chosen by the sign bit, and the tap
       bias holds its transadmittance over corners.
     - ``tap_full_scale`` and ``power`` (both on the whole canceller), once the third cut lands.
   * - R31
     - The core's degeneration costs gain for nothing: halving R_S lifts the stage from 0.556 to 0.630 at
       ``tt`` and tap 3's full scale by 43 %, at 0.95 dB of IIP3 on the stage 1 path.
     - high
     - Third cut: R_S cut to between a half and a third with the replica retuned, and stage 1 keeping its
       IIP3 by its own degeneration or the splitter's attenuation.
     - ``stage_gain`` and ``iip3``, once the third cut lands.
   * - R32
     - The follower's lag is the whole stage delay miss: at ``slow_hot`` stage 2's core gives 79.4 ps and
       its follower 23.4 ps into 0.6 pF a side.
     - high
     - Third cut: R_S cut, a capacitor across R_S, the stage's wiring halved, the follower grown and its
       gm held over corners, the tap's input capacitance halved.
     - ``group_delay`` and ``tap_delay_step``, once the third cut lands.
   * - R33
     - The code fit solved without bounds and then clamped a magnitude above 63, leaving the other taps
       where the unbounded solve had put them (41.2 dB by AC at the fitted codes at ``slow_hot``, against
       49.8 dB with the bound inside the solve).
     - high
     - Bounded least squares on the bit weights, then the integer search around the result.
     - Unit tests of the fit: one tap too weak for its share of the channel, in either place, must sit at
       full scale with the others moved to take up the rest and cancel at least 6 dB better than the
       clamp; an empty or garbled weight table fails. ``cancel`` (``ac_min_db``) at every corner.
   * - R34
     - Noise at full scale is out of reach within 36 mW: the taps alone give about 35 pA/√Hz at
       ``slow_hot`` with a noiseless line, and the line 51 pA/√Hz at ``tt``.
     - high
     - None within the power row. The row stays pending with its best figure, and the locked limits name
       its three records.
     - The ``noise`` row (out of reach, pending) and the datasheet's noise at the codes that cancel the
       specification's channel, once the third cut lands.
   * - R35
     - At the bench's own codes the AC figure and the -10 dBm transient disagreed in both directions: 45.1
       against 37.7 dB at ``tt``, 59.1 against 38.0 at ``slow_cold``, 41.2 against 33.6 at ``slow_hot``
       (the tones tilting from 43.5 to 33.6 dB), and 46.6 against 51.8 at ``fast_cold``.
     - medium
     - Runs at the same codes split the gap. The circuit adds a large-signal vector of 0.45 to 1.1 % of the
       leakage at -90 to -95 degrees against ``v(rfin)`` (at ``tt`` the compression that the IIP3 row
       implies), which adds to or opposes the AC residual, so a transient above AC is the circuit and not
       the bench. The bench added 0.2 to 2.7 dB of its own: the code switch before the window, gear at
       4 ps, and the taps' second harmonic in the fit. Each tone state now runs from its own operating
       point with the trapezoidal rule, and the fit carries the harmonics.
     - ``cancel`` (``ac_min_db`` beside the five tones), the unit tests of the tone runs and their fit,
       and the note "Cancellation: tone transients against the AC prediction" with the gap and its cause
       per corner. The CI run of ``24b49d4`` reads 38.6, 39.2, 38.0 and 54.6 dB.
   * - R36
     - CI took 85 minutes on 8 cores: ``cancel`` at ``slow_cold`` alone 44 minutes, with gmin stepping at
       every bit-weight state, and ``noise`` at ``slow_cold`` out of time on a loaded machine.
     - medium
     - Node sets made for each code setting from the taps solved alone, decks grouped so that every
       operating point converges without stepping, fewer decks and analyses, and cheaper transients, with
       every row, corner, sample, tone and fault kept.
     - The CI wall time and CPU time that ``.ci/run`` prints, every bench's own time at the end of its
       log, and the note "CI time": the CI run of ``24b49d4`` took 1963 s and 13691 CPU-seconds against
       5065 to 5117 s before. Both stay above the aim of 1800 s and 9000 s, and the project row
       ``ci-time`` in the pending list carries it.
   * - R37
     - The taps source up to 7 mA of DC into ``isum`` with every tap at +63, which lifts the bench's 50 Ω
       to +0.35 V, and a DC-blocked antenna port leaves ``isum`` without a return.
     - medium
     - Third cut: ``gm`` prints the DC into ``isum`` at full scale and at the codes of the specification's
       channel, and the datasheet states both.
     - ``gm``, once the third cut lands.
   * - R38
     - A mirror half holds ``isum`` near ground, where the mirror cannot saturate: with 6.4 mA of tap
       current the node settles near 46 mV and the mirror loads ``isum`` with about 34 mS.
     - high
     - Third cut: a code-independent DC source holds ``isum`` at 0.125 V or more, with its noise, power and
       capacitance in the budgets, and the tap block bench loads ``isum`` with 50 Ω as the canceller does.
     - The tap block bench's mirror saturation at every code and ``isum_admittance``, once the third cut
       lands.
   * - R39
     - The tap 1 path has no IIP3 to give to less degeneration: the record at ``slow_hot`` reads +8.80,
       +10.08, +11.47 and +11.38 dBm for taps 0 to 3.
     - high
     - Third cut: tap 1 keeps or raises its I/G, tap 0 takes about 1.3 times its own, and taps 2 and 3 take
       less degeneration only where an IM3 probe at each node shows room.
     - ``iip3`` on every tap path, once the third cut lands.
   * - R40
     - Without the mirror the taps need 12.8 to 17.2 mA, not 11.6, because holding G over corners saves
       only the ratio of mS per mA between them.
     - high
     - The mirror half is a condition of the power row; its block bench comes before the other tap levers.
     - ``power`` and ``tap_full_scale``, once the third cut lands.
   * - R41
     - The stage misses its gain row and its delay has no margin at the third cut's tap size: the combined
       probe gives 83.2 to 88.8 ps and 0.61 at ``slow_hot`` with today's smaller taps.
     - high
     - The combined probe is rerun with every tap at its third-cut transadmittance before any cell
       changes, and the budget carries each stage at ``slow_hot`` and ``slow_cold``.
     - ``stage_gain`` and ``group_delay``, once the third cut lands, and ``make budget``.
   * - R42
     - Transients fill the CI time: 20 ``cancel`` tones of about 4 CPU-minutes, 16 ``iip3`` runs of 5.3 to
       5.8, and the ``startup`` transients, about 198 of the 240 CPU-minutes that 8 cores give in 30 minutes.
     - medium
     - The IIP3 fit at the known tones and products found no window shorter than 19.5 ns that keeps the
       figures, and the bench keeps 20 ns; the trapezoidal rule at 8 ps reads every tap within 0.001 dB of
       gear at 4 ps. The tones run as two short runs each, and the start-up margins with the trapezoidal
       rule at 12 ps and shorter windows.
     - The CI run of ``24b49d4``: the IIP3 transients at about 176 CPU-seconds each, the tones at about 87,
       the start-up bench at 161 to 174 s a corner, and the notes "IIP3 bench: fit, window and time step"
       and "Start-up bench: CPU time" with their known-answer runs.
