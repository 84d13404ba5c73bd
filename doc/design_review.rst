.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings and what covers them
.. ------------------------------------------------------------------------------

=========================
Tabrec lane design review
=========================

1 Scope
=======

The plan was reviewed before any circuit existed, and a second reading of the plan and
the specification followed. This table carries each failing case forward with its
severity, the fix taken and the test or run that covers it. A case whose part is not
built yet says so, and stands in ``signoff/pending`` until it is.

2 Findings of the plan review
=============================

The findings of the first review are listed below with their state in the first lane.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The model's pulse, taken through the limiting LA, hides every cursor below a third of
       the pulse, so peak-distortion analysis sees no ISI.
     - Serious
     - The lane takes its pulse response at 4 uA pp about the mean, the difference of a pulsed
       and a flat run, before any clipping decision is made.
     - ``lane`` bench (printed ``pulse_peak_ps``, ``pulse_height_mv``). The model and its test of
       linear and clipped orders are not built yet.
   * - R2
     - A PI code taken at the PI outputs leaves out the 150 to 220 ps of clock path to the
       comparator's decision.
     - Serious
     - The lane picks its code from the comparator clock instants that ``pi_decision`` measures
       through pi, cml2cmos and a loaded StrongARM, plus the pulse peak.
     - ``pi_decision`` and ``lane`` benches, rows prbs_errors_tt and prbs_errors, and the printed
       early and late counts.
   * - R3
     - One clk250 edge cannot load four streams that change 250 ps apart.
     - Serious
     - Each stream loads on the opposite phase of its own clock. The load frame is retimed for
       each stream on that stream's own two clocks, from one divider output.
     - ``demux`` bench at every corner (``margin_ps``, ``words_ok``), rows prbs_errors_tt and
       prbs_errors.
   * - R4
     - With light on, calsw alone leaves 26 mV of data at the slicer, so calibration cannot
       reach 12 mV.
     - Serious
     - LA stages 1 and 2 switch their tails off, the offset loop holds, then calsw closes.
     - ``calsw`` bench (``residual_mv``, data arriving at stage 1) and row slicer_offset.
   * - R5
     - A quadrant boundary in the PI switches many lines at once and can add or drop a clock
       edge.
     - Serious
     - Sign bits flip only where their input carries no weight, and the thermometer is reflected
       in odd quadrants, so each code step moves one line.
     - ``pi_boundary`` bench (``extra_edges``) and the code-map test. The logic case of 1,300
       words past lock is not built yet.
   * - R6
     - Bang-bang dither from a word-level loop is far above its budget.
     - Serious
     - Phase accumulator, proportional step at most 1/8 LSB a word, latency at most 3 words.
     - Not built yet (logic and model).
   * - R7
     - Three identical 400 mV CML stages cannot give the chain gain.
     - Serious
     - Stages 1 and 2 run a 0.5 V load drop with negative Miller capacitance, and stage 3 alone
       sets 400 mV pp.
     - ``la_ac`` and ``la_dc`` benches at every corner, row slicer_eye.
   * - R8
     - The timing budget's half eye width was out of reach at 1.2 GHz.
     - Serious
     - TIA target 1.5 GHz at ss_hot with the Cf zero, and a crosstalk line in the budget.
     - Rows bandwidth and transimpedance. Row timing_margin waits for the model.
   * - M1
     - The LA output common mode, vdd less 80 to 120 mV, is above what an NMOS switch and a
       PMOS sense pair can take.
     - Moderate
     - StrongARM, calsw and the offset loop's sense input are designed for 1.55 to 1.85 V.
     - ``strongarm_cm`` bench (``cm_fail``), ``dcoc`` bench at every corner.
   * - M2
     - A 5-bit trim leaves too small a window for its step.
     - Moderate
     - 6-bit two's complement trim at a 2 mV design step.
     - ``slicer`` bench, row slicer_offset over 25 samples.
   * - M3
     - A dark start leaves the offset loop railed and unreported.
     - Moderate
     - A fixed 10 uA source under the sink, a clamped error amplifier and a railed flag.
     - ``dcoc`` bench at every corner, rows dcoc_dark_start, dcoc_railed_high and
       dcoc_railed_low. The logic case of late light is not built yet.
   * - M4
     - Clock skew and duty-cycle limits of 25 ps exceed the 10 ps budget.
     - Moderate
     - Skew and duty-cycle error at most 4 ps each.
     - ``pi_decision`` bench (``skew_ps``, ``dcd_ps``).
   * - M5
     - The interpolator fault could not fail timing_margin.
     - Moderate
     - The interpolator fault is aimed at pi_step, and the Cf-zero fault at timing_margin.
     - Not built yet (faults).
   * - M6
     - The lane bench's CPU time exceeded its budget.
     - Moderate
     - 700 CPU seconds a corner for the lane bench. The first lane misses it. Its ngspice
       runs took 960 to 1,050 CPU seconds a corner in CI, with the demultiplexers and the
       aggressor lanes taking most of the device evaluations, and the bench's limit is set to
       90 minutes.
     - The lane bench prints ``cpu_s``. The miss stands in ``signoff/pending``.

3 Findings of the second review
===============================

The second reading of the plan found three more cases. Each is listed below with its
state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - At the lock code the edge samplers sit on the crossings, so early and late counts
       balance whatever their polarity, and a swapped edge slicer passes every row. A shared
       enable from clk250 leaves one stream 125 ps of margin.
     - Serious
     - Each stream's load frame is retimed on its own clocks (``demux14``). Two 80-bit lane
       runs at tt, at codes 5 and 21 on either side of lock, gave 0 early and 28 late votes and
       28 early and 0 late votes, so both pointed back to lock (``doc/bringup.rst``). Lane
       segments with votes through the RTL's phase detector are not built yet.
     - ``demux`` bench at every corner. The segment check stands in ``signoff/pending``.
   * - S2
     - The offset loop is never simulated moving, so a positive feedback loop, an oscillating
       one or a broken hold or railed flag passes.
     - Serious
     - A bench at every corner starts from a discharged capacitor, steps the mean photocurrent,
       exercises hold and railed, and measures phase margin. Swapping senp and senn was run
       once in a scratch copy and gave ``start_ok = 0``.
     - ``dcoc`` bench with the rows dcoc_* of ``signoff/tabrec.toml``, which fail CI when missed.
   * - S3
     - "6-bit signed" read as two's complement in the logic and as sign and magnitude in the
       comparator makes the search overshoot and stop at 20 or 42 mV.
     - Serious
     - The trim is two's complement in both: bits 0 to 4 weigh +1 to +16 units on one side
       and bit 5 weighs 32 units on the other, and a positive code raises the count of ones.
       The slicer bench runs the search that slicer_cal will use on transistor comparators
       with input offsets of both signs.
     - ``slicer`` bench (``offset_pos_mv``, ``offset_neg_mv``). The search in slicer_cal is not
       built yet.

4 Design failures
=================

Each failure met while designing has a short note in ``doc/failures.rst``.
