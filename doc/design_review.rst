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
     - ``gomsizer logen --drivers`` (lock check at ss_hot and 864 MHz), the ``corrector_hi`` rows.
   * - 2
     - Every inverter of a corrector stage conducts against at least one other during part of each edge. The drive stage, sized for the line load, draws 24.0 mW at ff_cold and 864 MHz on its own, three times the plan's 8 mW for the whole LO generator.
     - high
     - None yet. The levers are a drive stage without the backward ring, a smaller switch-gate load from narrower switches, and fewer core stages with a stronger first stage.
     - Pending ``gomsizer:lo_power``.
   * - 3
     - The corrector stages were sized on schematic netlists that carry no drain and source areas. With the first ``pc8`` layout each extracted output carried 41.6 fF of wiring and its drain areas besides, the ring slowed down, and the cascade at ss_hot and 864 MHz did not lock (105.6° worst line, 16.6° of drift, still unlocked after 30 periods), although the schematic locks there with 0.005°.
     - high
     - The phase tracks of ``pc8`` lost their shields and the gates cross on Metal3, which brings the wiring down to 22.2 to 22.4 fF a phase, and the extracted cascade locks at every corner. The schematic netlists still carry no drain areas, so the model rests on a faster ring than the extracted one.
     - The ``corrector_hi`` and ``corrector_lo`` rows.
