Design review
=============

Each row below is a fault found in the plan before design work, with the case that shows it, the fix taken into the plan, and what now covers it. A row whose part is not built yet names the signoff/pending row that waits for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 6.63 kΩ pre-gain unit 10 % long is a first-stage error, so the resultant moves by only 0.005 to 0.015 % and the planted fault cannot break a 0.5 % resultant row.
     - high
     - The ratio figure also holds each baseband phase's pre-gain pair against 2:3, read at labelled pre-gain nodes.
     - Fault ``rppd_unit_long`` caught by ``spec:pregain_pair_ip`` (doc/pregain.md). ``gomsizer faults`` predicts -2.377 % on the I+ pair for the drawn fault, 0.65 to 1.48 % on the differential pair and at most 0.0074 % on the resultant (doc/study/equations.md, tests/test_equations.py). The block's ``ratio`` row takes it over later: pending ``hrm6p:spec:ratio``, ``gomsizer:fault_rppd_ratio``.
   * - 2
     - The frozen-LO average counts mean(c²) for the RC-filtered resistor noise, which reaches f_LO + 10 MHz only through the fundamental, so it reads 3.2 dB high (-147.7 against -150.0 dBc/Hz at V_FS = 0.68 V).
     - high
     - Scale the pre-gain contributions by abs(c1)²/mean(c²), and check the method once against a running-LO transient with fixed-seed trrandom sources.
     - Pending ``hrm6p:spec:noise``, ``gomsizer:noisecheck``.
   * - 3
     - A baseband tone at f_LO/64 sits on the 10 MHz pre-gain pole and loses 1.6 to 5.6 dB that the DC method does not see.
     - medium
     - Compare only ratios (HRR, image rejection), and levels after dividing by abs(H(f_BB)) from an ``.ac`` run of the extracted ``pregain``.
     - The ``pregain`` bench is that ``.ac`` run. The tone comparison waits: pending ``gomsizer:tone_check``.
   * - 4
     - Whole-block mismatch transients take 30 to 65 s a sample, so 246 runs need 53 to 99 minutes on 2 cores.
     - high
     - Mismatch moves to ``mc``: extracted ``log8`` with its real LO load from a stored locked state, plus frozen-LO path weights; one sample timed before N is fixed.
     - Pending ``gomsizer:mc_budget``, ``hrm6p:spec:hrr3_3sigma`` and the other ``mc`` rows.
   * - 5
     - With eight independent line errors at 3σ = 3.6° and 1 % gain error, HRR3 mean - 3σ is 28.9 dB, and Table I at rms inputs reads 4.9 dB above the power mean.
     - high
     - Design the LO to 3σ ≈ 1.2° per line, buffers included; the Table I study feeds σ of the per-quad phase and compares with the power mean.
     - ``gomsizer montecarlo`` gives the power mean 4.98 dB below Table I, mean - 3σ of sets of 40 from 26.3 to 32.6 dB, and 1.20° per line for 36 dB in 97.5 % of 40-sample runs (doc/study/equations.md, tests/test_equations.py). The LO and the study wait: pending ``gomsizer:logen``, ``gomsizer:study``.
   * - 6
     - With gates at a fixed common mode and no tail, the path current at ff_cold is 1.6 to 1.9 times that at ss_hot, and the total reaches 19.5 to 20.6 mW.
     - high
     - VCM comes from IREF through a replica of the transconductor unit; power is budgeted at ff_cold and pout at ss_hot.
     - The ``gmunit`` bench biases the unit from a second ``gmunit`` wired as the replica, and row ``gmunit_current`` holds the unit current within ±10 % of IREF at every corner (doc/gmunit.md). ``gomsizer postgain --budget`` gives 9.39 mW for the paths at ff_cold, against the plan's 10 mW. The block's power waits: pending ``hrm6p:spec:power``.
   * - 7
     - R1∥R2 is fixed at 7958 Ω, so the resistors alone give -155.4 - 20 log(V_FS) dBc/Hz; at 0.73 V the 3/5 node cuts off an NMOS input at 0.6 V.
     - high
     - V_FS of at least 0.75 V and VCM are in the port table; the transconductor unit must stay linear over V_FS.
     - R1∥R2 = 7957.7 Ω is tested in tests/test_pregain.py. ``gomsizer postgain --write`` chooses V_FS = 0.75 V, the largest swing on its grid that keeps the unit within 0.25 dB of compression at every corner. Rows ``gmunit_comp`` (at most 0.5 dB at the 3/5 node), ``gmunit_bb_headroom`` and ``gmunit_bb_floor`` hold it, and tests/test_postgain.py checks the compression against a transient tone. The block's noise waits: pending ``hrm6p:spec:noise``.
   * - 8
     - Paths (-1, -1) and (+1, +1) cancel yet carry 17 % of the signal current and 20 % of the transconductor noise, and the unequal switch load skews even against odd LO phases by 0.54°.
     - medium
     - Leave both paths out and balance every LO pair with current-free dummy quads.
     - ``gomsizer postgain`` builds the path table with dummy quads of 3 and 4 units at the two signal-free positions, so every LO line carries 48 switch gates, and refuses a table with unequal loads (tests/test_postgain.py). ``gomsizer faults`` gives HRR3 within 0.01 dB of 20 log(2/θ) (tests/test_equations.py). The dummy quads carry no current, and ``gomsizer postgain --budget`` measures 2.3 % less LO charge on a dummy unit than on an active one, so the lines stay within 0.67 % of each other (tests/test_postgain.py). The cell waits: pending ``gomsizer:hrm6p_core``.
   * - 9
     - Cutting the centre segment from 7 to 5 units in the I channel alone leaves HRR3 at 37.9 dB, which passes.
     - medium
     - The planted fault cuts both channels (31.6 dB); the single-channel cut stays as a second case, listed as a miss.
     - ``gomsizer faults`` predicts 31.58 dB for both channels and 37.92 dB for the I channel alone (tests/test_equations.py). The faults wait: pending ``gomsizer:fault_gm_cut``, ``gomsizer:fault_gm_cut_i``.

The pre-gain values of the plan (7958 Ω, 19.89 and 13.26 kΩ from five 6.63 kΩ units) were found sound. tests/test_pregain.py recomputes them from the kit's model file.

The note on eq. (1) and (2) is worked by ``gomsizer eq1`` and ``gomsizer eq2``. The β term of eq. (1) comes out as +1.46e-2 and the exact Taylor terms as -2.52e-3 and +1.47e-2 (67.9 times). The constant of eq. (2) comes out as 3.78e-4, as printed; 3.68e-4 follows only from the rounded numerator 0.010.

Second review
-------------

These cases were found by reading the plan and the specification. Their parts are not built yet, so none could be simulated; each was checked by working its arithmetic, and each holds for the plan. The rule that each sets for its part is written into the pending row that waits for that part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every ``tran`` and ``mc`` run starts from a stored locked state, so a ring that latches at power-up, or drifts 2 % off the reference (29° in four periods, nearly equal on all eight phases and removed by the mean), still passes every row.
     - high
     - A gated start-up run at each corner and band edge from unlocked and latched ring states, requiring lock and phase order; ``mc`` fails on drift against the reference.
     - Pending ``gomsizer:logen_startup``.
   * - 2
     - The 0° and 90° outputs of ``div2`` come from opposite edges of the 2 x f_LO reference. At 1728 MHz a 52 % duty cycle moves one edge by 11.6 ps, which is 3.6° at 864 MHz and about 36 dB of HRR3 with no mismatch, and no bench applies it.
     - high
     - State a duty-cycle tolerance for LOP and LON, run ``tran`` and ``mc`` at its worst end, and choose N and L/S with that error applied.
     - Pending ``gomsizer:lo_duty_cycle``.
   * - 3
     - Eight 4/8/16 µm buffers in 1 µm units are 224 unit inverters. At 0.03 s per inverter and ns (the measured 5 ps cost times 2.4 for phase-shifted chains), four periods at 432 MHz take about 60 s against the 10 s budget.
     - high
     - Budget by device instances at 0.03 s per ns, choose wider units where matching allows, and time the buffers and one ``pc8`` before ``log8`` is drawn.
     - Pending ``gomsizer:mc_budget``.
   * - 4
     - With the baseband at one DC value, LO feedthrough and transconductor offsets land on the same n f_LO line as the signal product; a 2 mV offset at a 2/5 node reads as a 0.7 % path gain error.
     - high
     - Run each channel at +V_FS and -V_FS and form G_n and the ``mc`` path weights from half the difference.
     - Pending ``gomsizer:dc_method``.

LO generator, part 1
--------------------

These cases were found while the divider, the corrector stages and the drive stage were built and simulated. Each changes the plan's LO generator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The drive stage, fed straight from the last core stage, carries 362.4 fF a line and cannot follow its injection at ss_hot and 864 MHz: without mismatch the worst line sits 84° off, and the stage runs of ``pc8d`` behind a plain ``pc8`` do not lock there.
     - high
     - Eight two-inverter line buffers (``lobuf``) drive the injection inputs of the drive stage, so the buffers sit inside the last correction.
     - ``gomsizer logen --drivers`` (lock check at ss_hot and 864 MHz), then the rows of the corrector bench at 864 MHz.
   * - 2
     - Every inverter of a corrector stage conducts against at least one other during part of each edge. The drive stage, sized for the line load, draws 24.0 mW at ff_cold and 864 MHz on its own, three times the plan's 8 mW for the whole LO generator.
     - high
     - None yet. The levers are a drive stage without the backward ring, a smaller switch-gate load from narrower switches, and fewer core stages with a stronger first stage.
     - Pending ``gomsizer:lo_power``.
   * - 3
     - The corrector stages were sized on schematic netlists that carry no drain and source areas. With the first ``pc8`` layout each extracted output carried 41.6 fF of wiring and its drain areas besides, the ring slowed down, and the cascade at ss_hot and 864 MHz did not lock (105.6° worst line, 16.6° of drift, still unlocked after 30 periods), although the schematic locks there with 0.005°.
     - high
     - The phase tracks of ``pc8`` lost their shields and the gates cross on Metal3, which brings the wiring down to 22.2 to 22.4 fF a phase, and the extracted cascade locks at every corner. The schematic netlists still carry no drain areas, so the model rests on a faster ring than the extracted one.
     - The rows of the corrector bench. With the band bank the tracks grew to 27.2 to 28.0 fF a phase, and the extracted cascade again does not lock at ss_hot and 864 MHz in band 0: pending ``hrm6p:spec:corrector_lock_hi``.

Review of the changes for the LO reference, start-up, the DC method, the run-time budgets and the optimiser
-----------------------------------------------------------------------------------------------------------

These cases were found in the plan after it took in the second review, R and C extraction and the optimiser. Only the extraction case has its part built; the others name the rows that wait for theirs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At 0.03 s per unit inverter and ns, eight 4/8/16 µm buffers of 1 µm units, the switch gates, three corrector rings, ``div2`` and a second ``hrm6p_core`` in one ``mc`` deck cost 103 to 160 s a sample, 3.4 to 5.3 hours for 240 samples on two cores.
     - high
     - ``mc`` splits into an LO transient of ``log8`` into a capacitive line load and DC operating points of ``hrm6p_core`` in a separate netlist; the LO deck is budgeted by device instances.
     - ``gomsizer logen --sample`` timed one schematic sample of the first design at 63 CPU s (doc/logen.md). Pending ``gomsizer:mc_budget`` and the ``mc`` rows (``hrm6p:spec:lo_phase0_3sigma`` and the rest, ``hrm6p:spec:mc_drift``).
   * - 11
     - Four whole-block ``tran`` runs a point at 60 to 120 s, with every fault on a ``tran`` row repeating all six points, take the signoff run past 40 minutes on two cores before the layout checks.
     - high
     - ``tran`` uses the same split without mismatch. A ``block`` bench runs the whole extracted block at four points (zero, +I, +Q) and holds HRR3 and HRR5 at 36 dB and its agreement with ``tran`` (1 dB on HRR, 0.2° on every phase, 0.3 dB on pout, 3 % on supply power).
     - The ``block`` rows are written in signoff/hrm6p.toml (``block_hrr3`` to ``block_agree_power_432``) and wait for the bench and the block: pending ``hrm6p:spec:block_*``, ``gomsizer:hrm6p``.
   * - 12
     - The kit draws mismatch per instance in netlist order and signoff renumbers extracted devices, so ``make crosscheck`` cannot repeat the worst ``mc`` sample from its seed; a fresh draw lands within 1 dB of it with a probability of about 2 %.
     - medium
     - The crosscheck compares distributions: 40 whole-block mismatch transients at tt and 864 MHz against the 40 ``mc`` samples there.
     - Pending ``gomsizer:crosscheck``. The renumbering was seen on ``pregain``: after the R and C change its extracted device order changed, and the same seed gave pair-ratio σ of 0.104 to 0.136 % against 0.092 to 0.111 % before (doc/pregain.md).
   * - 13
     - ``pregain`` holds only rppd and cmim, and Magic's resistance extraction can fail on a cell with no MOS, so R and C extraction on every cell could fail the first cell in CI.
     - medium
     - Cells with transistors are extracted with "rc"; ``pregain`` keeps "c" only where "rc" fails.
     - "rc" does not fail on ``pregain``: every cell, ``pregain`` included, takes the library's ``parasitics = "rc"``, and the pex check passes on it (doc/pregain.md, Extraction). Its wiring resistance first put AQP25 at 9.751 MHz, below the cutoff row, and the layout and the cmim were changed for it.
   * - 14
     - At 45 % duty cycle the pairs 0/4 and 2/6 sit ±4.5° from the mean, which alone gives HRR3 = HRR5 = 28.1 dB; with 1.2° of random error per line the correctors would need 30 times of correction.
     - high
     - The LOP and LON range is 48 to 52 % (3.6° of input error), the systematic residual is budgeted at 0.15°, and N, L/S and the HRR constraint are judged at both ends.
     - Rows ``div2_quad_48`` and ``div2_quad_52`` hold the divider's error at both ends at 864 and 432 MHz (doc/div2.md). ``gomsizer logen`` chooses N and L/S with both ends applied, and the corrector benches run at 48 % with stretch rows against 0.15° (doc/logen.md). The ``tran`` row ``lo_residual`` and the benches that drive the worse end wait: pending ``hrm6p:spec:lo_residual``, ``gomsizer:lo_residual``, ``gomsizer:lo_duty_cycle``.

Review of the LO generator change after its first design
--------------------------------------------------------

These cases were found in the plan after its first LO design missed its budgets. The change replaces the line buffers and the contention drive stage with the line drivers ``lodrv``, chooses the switch width with the LO load, judges the LO by HRR from the sampled covariance of its line errors, and moves the correctors to band tracking. Findings 20 and 21 were found while the band-tracking correctors were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - At ff_cold and 864 MHz the line load alone costs 2.2 mW at 183 fF, contention-free drivers for 60 ps about 3.9 mW, and a last stage large enough for 0.4° a line about 8.6 mW, so the LO draws at least 13 mW and the block 22.4 mW.
     - high
     - The LO budget is what the block's 20 mW leaves after the measured path power. The levers are the switch width, the gm margin, band tracking, stage size and channel length.
     - The row ``lo_power`` holds the supply of the divider, cascade and drivers at ff_cold and 864 MHz against the 9.27 mW that the paths (9.73 mW, doc/gmunit.md) leave, and the stretch row ``lodrv_power`` the drivers alone. The switch width is chosen by ``gomsizer postgain --switch-widths`` (4 µm, doc/gmunit.md). Both rows miss (doc/lodrv.md): pending ``hrm6p:spec:lo_power``, ``gomsizer:lo_power``.
   * - 16
     - The halving of the ``mc`` cost by a 10 ps step was measured on the schematic; on the extracted cascade it saves a third, so 300 devices average about 18 s a sample and 240 samples take 73 core-minutes against 48.
     - medium
     - The instance cap is about 200 at 10 ps, and one extracted sample and one ``startup`` run are timed before N, the stage sizes and the finger counts are fixed.
     - One mismatch sample of the chosen chain on the extracted cells (680 device instances, 272 of them in ``lodrv``, whose fingers are separate instances for matching, and 128 in the band banks) takes 90.7 and 75.4 CPU s at 432 and 864 MHz, against 12 s (``gomsizer bands --sample``, doc/logen.md). No lever was taken yet: pending ``gomsizer:mc_budget``, ``gomsizer:log8_layout``.
   * - 17
     - With 1 % path gain σ and 0.15° of residual, 1.15° a line gives HRR3 39.1 dB for independent lines but 36.3 dB when lines k and k + 4 move together, as they do at ff_cold and 432 MHz.
     - high
     - The LO is judged by HRR mean - 3σ of at least 39 dB from the equation layer fed with the sampled covariance of the line errors.
     - ``gomsizer lohrr`` (doc/lohrr.md); tests/test_lohrr.py gives 39.10 dB for independent lines and 36.31 dB for paired ones at that point. The mismatch study of the last two stages and ``lodrv`` feeds it at the six points (doc/lodrv.md). Pending ``gomsizer:lo_random``.
   * - 18
     - Every locked row runs at 432 and 864 MHz only, so with four bands the inner bands never reach CI, and switched bands break the argument that lock at both edges implies lock between them.
     - high
     - A ``bands`` bench runs the LO part from stored states at each boundary in both bands, and ``startup`` runs in every band at its least-margin points.
     - The ``bands`` bench runs the extracted divider, cascade and drivers at every boundary of the band table (516, 593 and 695 MHz) in both bands, at ss_hot and ff_cold and 48 %, from states stored by a power-up of the same extracted cells, with rows for lock, drift, the largest phase error and the residual (doc/logen.md). The start-up bench from every latched pattern in every band waits: pending ``gomsizer:logen_startup``.
   * - 19
     - A taper charges all random error to the last stage, while a half-size stage before the last leaves 0.25 to 0.33° of its 0.72 to 0.96° at the output at ff_cold and 432 MHz.
     - medium
     - The random budget is split over every stage with its measured downstream correction.
     - The corrector model carries each stage's random error, fitted from 20 samples a point, through the fitted transfers of the stages behind it, and ``gomsizer logen`` prints each stage's share of the line variance at the six points (doc/logen.md). The choice takes the unit of every stage.
   * - 20
     - The drift figure of the corrector benches removes the mean of the eight lines, so a cascade that runs at its own frequency with its phases in order passes it: a run whose lines all slip 1.2° a period against the reference shows a drift of 0.00°.
     - medium
     - The corrector and bands benches also print the slip of the lines' mean phase against the divider's 0° output between the two measured periods, and lock needs it under 1°.
     - tests/test_bands.py. The ``mc`` bench must use the same slip for its drift row: pending ``hrm6p:spec:mc_drift``.
   * - 21
     - An open band switch leaves its drain capacitance in series with the capacitor on the node, so with 2 µm and 4 µm switches band 0 of a 1 µm stage runs 6 % slower than a stage without a bank (738 against 782 MHz at tt, 502 MHz at ss_hot), which takes the ring further below 864 MHz at ss_hot.
     - medium
     - The switches are 1 µm and 2 µm, which costs band 0 3 % (758 MHz at tt, 517 MHz at ss_hot).
     - Stage runs at ss_hot and 864 MHz in band 0 lock (sizing/logen_runs.json), and the corrector bench holds lock there on the extracted cells (row ``corrector_lock_hi``).

Review of the third LO attempt
------------------------------

These cases were found in the plan for the third LO attempt, after the second design missed its HRR measure, its power and its lock after extraction. Only finding 23 is closed here; the others wait for the lock margin and the third attempt, and each stays open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A three-period sample costs 15 to 16 µs a device and iteration with KLU, so a 12 s sample holds about 420 devices, and bringing the drivers from 1.93 to 2.37 ps to their 0.868 ps by instance count alone needs about 1080 devices in the deck, 30 s a sample and 78 minutes of signoff on 2 cores.
     - high
     - The ``mc`` deck has a ceiling of about 420 devices at three periods, fewer where settling needs more. The drivers meet their share within it through the chain's delay, wide fingers and instances only where the delay dominates, or that analysis is the third attempt's record.
     - Open. The settled sample of the present chain (680 devices) takes 47.9 and 52.2 CPU s on KLU (``gomsizer bands --sample``, doc/logen.md): pending ``gomsizer:mc_budget``, ``hrm6p:spec:lodrv_delay*_sigma``.
   * - 23
     - A sample started from the nominal state approaches its own error by a ratio r a period, so after one settled and two measured periods it reads its error low and its drift passes a 0.2° gate; at r = 0.5 a 1° error reads 0.81° and drifts 0.125°.
     - high
     - Every run from a stored state goes on period by period until no line's error moves by more than 0.02° from one period to the next, up to a fixed count, and fails its rows unsettled. The drift rows are 0.02°. Aitken's extrapolation is taken only where it is measured with its tolerance and step against a long run.
     - The corrector and bands benches and the extracted sample settle period by period on one transient (12 periods at most, then 2 measured), and a run that does not settle prints its settling alone, so its rows fail (tests/test_bands.py, tests/test_measure.py). ``corrector_drift_*``, ``bands_drift_*`` and ``mc_drift`` hold 0.02°. The 20-period runs at both band edges (``gomsizer bands --decay``) put the decay ratio at 0.04 to 0.13 a period, settled after 4 and 5 periods, and the settled sample reads within 0.0064° of the long run (doc/logen.md). In the CI run of commit ec34858 the benches settle after 4 to 7 periods, and the planted fault ``corrector_l_to_s``, started from the unpatched states, settles after 4 or 5 and is caught at every corner. Aitken's extrapolation is not taken.
   * - 24
     - The signoff budget's items sum to 81 core-minutes against 80 without ``bands``, and eight power-up ``startup`` runs take about 7 core-minutes against 3.
     - medium
     - Signoff is budgeted at 50 minutes on 2 cores, with ``startup`` 8 and ``bands`` 8 core-minutes and faults 8, summing to 98, and ``make startup`` rewrites the stored states outside CI.
     - Open: the ``startup``, ``tran``, ``mc`` and ``block`` benches are not built (pending ``gomsizer:logen_startup``, ``hrm6p:spec:lo_phase_worst``, ``hrm6p:spec:lo_phase*_3sigma``, ``hrm6p:spec:block_*``).
   * - 25
     - The margin of 5 % in frequency was checked in one place only, so HRR and the residual push L/S to the largest value that just locks at 864 MHz at ss_hot and fail the 907 MHz check by construction.
     - high
     - One margin of 5 % is used by the band table, the model, the chooser, the optimiser and the benches, with margin runs beside the boundary runs.
     - Open: pending ``hrm6p:spec:corrector_lock_hi``, ``gomsizer:lock_margin``.
   * - 26
     - At ss_hot a four-finger first driver inverter takes 12.9 to 19.1 fF of charge a transition from its ring node, and reading both complementary nodes doubles that, against the 27 to 28 fF of extracted wiring that already moved band 0 out of lock.
     - high
     - The drivers' input capacitance on each ring node is limited by the 907 MHz lock, and the band table and the model are fitted with the final driver inputs attached.
     - Open: pending ``hrm6p:spec:lodrv_delay*_sigma``, ``gomsizer:lock_margin``.
