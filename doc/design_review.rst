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
     - ``tests/test_pda.py`` (linear and clipped orders) and row model_agreement
       (section 5).
   * - R2
     - A PI code taken at the PI outputs leaves out the 150 to 220 ps of clock path to the
       comparator's decision.
     - Serious
     - The model takes the decision instant of every code from ``pi_decision``, through pi,
       cml2cmos and loaded StrongARMs, and the lane runs at the code that the RTL's training
       finds on that model.
     - The decision deck ``pi_decision`` in the ``model`` and ``lane`` benches, rows prbs_errors_tt
       and prbs_errors, and the printed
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
     - ``pi_boundary`` bench, the code-map test, and the logic bench's quadrant cases
       (section 5).
   * - R6
     - Bang-bang dither from a word-level loop is far above its budget.
     - Serious
     - Phase accumulator, proportional step at most 1/8 LSB a word, latency at most 3 words.
     - Section 5.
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
     - Rows bandwidth, transimpedance and timing_margin. The TIA was redesigned around its
       zero (L1), and reaches about 1.5 GHz at ss_hot drawn.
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
     - A fixed 70 uA source under the sink, a clamped error amplifier and a railed flag.
     - ``dcoc`` bench at every corner, rows dcoc_dark_start, dcoc_railed_high and
       dcoc_railed_low, and the logic bench's late_light case.
   * - M4
     - Clock skew and duty-cycle limits of 25 ps exceed the 10 ps budget.
     - Moderate
     - Skew and duty-cycle error at most 4 ps each.
     - The decision deck ``pi_decision`` in the ``model`` bench (``skew_ps``, ``dcd_ps``).
   * - M5
     - The interpolator fault could not fail timing_margin.
     - Moderate
     - The interpolator fault is aimed at pi_step, and the Cf-zero fault at timing_margin.
     - Planted fault ``pi_segment`` on pi_step (section 5). The Cf-zero fault ``tia_zero``
       on timing_margin is not caught (L1).
   * - M6
     - The lane bench's CPU time exceeded its budget.
     - Moderate
     - The revised plan allows 1,100 CPU seconds a corner for the lane bench with its model
       part and training (L6). The first lane took 960 to 1,050 seconds for its ngspice runs
       alone.
     - The lane bench prints ``cpu_s`` (L6).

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
       segments now run their votes through the RTL's phase detector.
     - ``demux`` bench at every corner and the ``edge_votes`` bench at tt (section 5).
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
     - ``slicer`` bench, where slicer_cal's RTL runs the search (section 5).

4 Findings of the review of the first lane
==========================================

The first lane was read against the revised plan, and four of its cases were run at one
corner each. Each finding is listed below with its fix and what covers it. Case L9 is
not fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The Cf zero does no work. Without the Cf MIM the bandwidth at ss_hot moved from
       1.552 to 1.549 GHz, because Cf was 2 fF on a node of about 10 fF and the input pole
       already sat near 2 GHz.
     - Serious
     - The TIA was redesigned around its zero. The input is 295 Ohm at ss_hot, Mf carries
       90 uA from izero, and a 5 x 5 um Cf puts the zero within 20 % of the input pole at
       every corner (row tia_zero_placement). On the drawn TIA at ss_hot, design runs gave
       a timing margin of 0.143 UI with Cf and 0.128 UI without it. The architecture's
       input levels (400 to 800 Ohm, a pole of 0.45 to 0.9 GHz, Cf three quarters of its
       node and under 1.2 GHz without Cf) are not met. Three attempts and two sweeps show
       that an input which meets them leaves the timing margin under its row, and that a
       313 Ohm input misses the bandwidth row at a crossed corner (failure note 14.4).
     - ``tia_ac`` printing rin_ohm, pole_ghz and zero_ghz, row tia_zero_placement, and the
       planted faults ``tia_zero_placement`` (caught) and ``tia_zero`` on timing_margin
       (not caught, failure note 14.7).
   * - L2
     - The interpolator had no bench, and the lane's clock-path runs gave steps of 22 to
       46 ps at the wrap from 63 to 0 and 25.5 ps at mid-quadrant codes at ff_cold.
     - Serious
     - The wrap step was the clock path's start-up, not the interpolator (failure note
       9.1). The mid-quadrant steps came from a fast output pole, now near 300 ps, and the
       cml2cmos duty-cycle loop's gain was lowered so it no longer rings (notes 9.2 and
       9.3).
     - ``pi`` bench at every corner, every code after 25.6 ns of settling and the wrap
       stepped both ways (rows pi_step and pi_inl), ``pi_boundary`` (rows
       pi_boundary_added and pi_boundary_missing), the decision deck in ``model`` (rows
       clock_skew and clock_duty), and the planted fault ``pi_segment`` on pi_step.
   * - L3
     - The D0 word register missed rising bits at ss_cold. Its load enable, taken on ck0,
       reached the word register on ck180 through half a cycle, and the master stopped
       near 0.9 V. The demux bench passed with ideal 40 ps clocks.
     - Serious
     - The load enable is taken on the word register's own clock, so the selects have a
       whole cycle (failure note 8.2). The demux bench drives its clocks through pi and
       cml2cmos into the lane's loads and real samplers and reads every master and slave
       at its clock edge. On the first lane's circuit it finds 28 nodes short and 14 wrong
       word bits at ss_cold.
     - ``demux`` bench at every corner (rows demux_margin, demux_words, demux_storage) and
       the lane at every corner (row prbs_errors).
   * - L4
     - The TIA benches stood ideal 50 uA sources in for the bias block and an ideal 20 uA
       sink in for the offset loop, so their noise and loading were left out.
     - Moderate
     - ``tia_ac`` and ``tia_noise`` instantiate the whole front end three times, with the
       bias block, the offset loop at its settled operating point and the samplers. On
       the first TIA the bandwidth at ss_hot fell from 1.63 to 1.38 GHz (failure note
       14.2).
     - Rows bandwidth, transimpedance and input_noise at every corner, on the extracted
       TIA.
   * - L5
     - A code found on a ppm-ramped model does not centre the deck, and early and late
       votes of a noiseless transient cannot judge the sampling phase.
     - Serious
     - The lane's training runs the RTL on the model at exactly 0 ppm with the deck's own
       bits and time zero. The lane prints the offset of its D0 sampling instant from the
       centre between the slicer input's crossings. ppm and start phases stay in the logic
       bench.
     - Row sampling_offset in the ``lane`` bench at every corner, and rows prbs_errors.
   * - L6
     - The plan's CPU allowances did not close under its cap.
     - Moderate
     - Breakpoint-free bench sources, a 30 ps step limit and a shorter deck brought the
       transistor deck from 834 to about 400 CPU s at tt. The last clean-clone CI run took
       494 to 763 CPU s a corner for the lane, 173 to 195 s for the model bench and about
       6,770 CPU s in all, each within the plan. An earlier run of the same design on a
       loaded machine took about 8,950 CPU s, and 261 to 321 s for the model bench.
     - The ``cpu_s`` printed by the ``model`` and ``lane`` benches, and CI's measured time
       in the README.
   * - L7
     - Trim codes 0 and -1 differ by the whole trim load, and the decision instant was
       measured at code 0 only.
     - Moderate
     - Complementary trim banks move units from one output node to the other, so the
       load changes by at most one unit over the codes (failure note 6.5, case T8).
       ``pi_decision`` still measures each sampler's decision instant at trim codes -32,
       -1, 0 and +31, now at one held code, and the model takes the worst shift.
     - The decision deck (``trim_shift_ps``), the model's ``trim_shift_ui`` and row
       sampler_resolve.
   * - L8
     - Railed does not mean no light. In the dark the loop settles with railed low, so the
       sequencer passed its offset settle and failed later without reporting loss of
       signal.
     - Moderate
     - The plant's offset loop follows the transistor loop, the offset settle waits for
       railed to fall with a 65.5 us time-out, and loss of signal is reported when PRBS
       lock times out after its retries.
     - ``logic`` bench cases lit_start, late_light, no_light and stuck_low (rows
       logic_failures and logic_cases).
   * - L9
     - Sampler kickback of 62 to 74 mV a node through 330 Ohm against 10 mV.
     - Moderate
     - Not fixed. Nine attempts fell short (failure note 6.6), and the larger tail that
       the complementary trim banks need raised the kick to 77 to 90 mV. An isolation
       stage in front of each comparator met both kick rows but shrank the trim range to
       about 30 mV at ss_cold, and was taken out again (case T7).
     - Row sampler_kickback, in ``signoff/pending``.

5 Logic and model cases of the plan
===================================

The plan's findings that waited for the logic and the model are covered as listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Case
     - Fix now built
     - Covered by
   * - R1
     - The model takes one 4 uA bit above the 20 uA operating point for the victim and each
       aggressor, scales it to 40 uA, sums, and applies the LA's DC curve once.
     - ``tests/test_pda.py`` (summed then clipped against clipped first), the model's
       ``curve_gain``, and row model_agreement.
   * - R5
     - Sign lines flip where their input carries no weight, and pi_decode walks the code one
       segment a word.
     - ``pi_boundary`` bench, and the logic bench's cases quadrant_p100 and quadrant_m100
       (1,300 words past lock at each ppm sign).
   * - R6
     - cdr_filter is a phase accumulator with a 1/16 LSB proportional step, a 2^-12 LSB
       integral step, 14 fractional bits and 4 words of latency since the retiming of
       section 8 (T1). tabrec.cdr runs the same pipeline in integers on the plant's
       decisions.
     - ``tests/test_cdr.py``, the logic bench's trainings at +100 and -100 ppm, and the
       model's ``dither_ui`` inside row timing_margin.
   * - R8
     - The budget takes the PDA half width with noise and both aggressors at each corner.
     - Row timing_margin at every corner.
   * - M3
     - A late light after a dark start trains to ready.
     - ``logic`` bench case late_light.
   * - M5
     - Doubling one segment moves the codes by up to 9.4 ps and the dither by 0.5 ps in the
       model, so the interpolator fault is aimed at pi_step.
     - Planted fault ``pi_segment``.
   * - S1
     - Lane segments 8 codes either side of the lock code run their d and e bits through
       the RTL's bbpd.
     - ``edge_votes`` bench at tt (row edge_votes_toward_lock).
   * - S3
     - slicer_cal runs the two's-complement search, and the slicer bench runs slicer_cal's
       RTL in Icarus under ngspice's d_cosim on a mismatched transistor StrongARM, with
       input offsets of both signs.
     - ``slicer`` bench over 25 samples (rows slicer_offset and slicer_saturation).

6 Design failures
=================

Each failure met while designing has a short note in ``doc/failures.rst``, and the runs
at crossed corners are in ``doc/crossed_corners.rst``.

7 Found by CI
=============

The cases below were found by clean-clone CI runs, and are listed with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - CI fails rows slicer_offset and slicer_saturation when the clone's path holds
       capital letters, because ngspice lowercases the slicer deck's co-simulation path.
     - Serious
     - Fixed. The deck reaches the image through its link in the run folder and spells
       no path (failure note 12.4).
     - The slicer bench at tt in a clone under a mixed-case path, and the final clean-clone
       CI run, which is made under a ``mktemp -d`` folder.
   * - C2
     - ``pi_boundary`` with device bypass and a 25 ps step loses 11 clock edges at ff_cold,
       which fails row pi_boundary_missing, after design runs had compared the change at
       ss_cold and ss_hot only.
     - Serious
     - Fixed. The deck is back at 20 ps without bypass (failure note 9.9).
     - Row pi_boundary_missing at every corner of the clean-clone CI run.

8 Findings of the review of the logic, the model and the drawn TIA
==================================================================

The landed lane was read again with its logic, its model and the drawn TIA, and its benches
were rerun on scratch copies. The findings are listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The CDR update was one combinational cone in one clk125 cycle, from the phase
       detector's popcount through the vote, both sums, the code and pi_decode to the
       interpolator's line flops. Synthesised and repaired on an unplaced netlist at
       ss_100C_1v60 with a 5 % late derate it needed 22.1 ns against 7.6 ns.
     - Serious
     - bbpd registers its vote. cdr_filter adds the registered frequency to the phase, so
       phase, frequency and proportional step form one three-input add beside the
       frequency's own sum, and the code moves by the fraction's carries. pi_decode decodes
       the code and both neighbours while the loop adds, and its lines still come straight
       from flops. The latency from sample to code is 4 words, and tabrec.cdr runs the
       same pipeline (failure note 15.1).
     - Rows setup_slack and hold_slack (``flow`` bench, +0.145 ns and +0.146 ns at the slow
       corner routed, in the clean-clone CI run), ``tests/test_cdr.py`` (the code sequence
       after one vote, which fails on the old pipeline), the logic bench's ppm and quadrant
       cases, and the model's ``dither_ui`` inside row timing_margin (0.149 to 0.212 UI in
       the same run).
   * - T2
     - deser's toggle_seen, launched on the falling clk250 edge, reached the load enable of
       32 flip-flops through an XOR by the next rising edge, -0.91 ns before wires.
     - Serious
     - The load enable is a flip-flop on the rising clk250 edge, set one cycle ahead, so the
       32 flip-flops have the whole 4 ns. The only half-cycle paths left are the single
       toggle samples on the falling edge (failure note 15.2).
     - Row setup_slack (``flow`` bench), and the logic bench's cases at the four word
       clock phases.
   * - T3
     - Copies of the RTL whose PRBS error counter never counts, or whose calibration
       time-out is tied low, passed all 22 cases of the logic bench, because every case
       expected 0 errors and every search finished.
     - Moderate
     - Case error_count inverts known bits after ready and reads 300 errors for 100 single
       bits, clears the count, and drives it to saturation at 0xFFFF with the lock kept.
       Case cal_timeout holds slicer_cal's done output low from the bench and expects
       cal_timeout and FAULT after two retries.
     - Planted faults ``prbs_count`` and ``cal_timeout`` on row logic_failures, each caught
       in the clean-clone CI run with one failed case each (error_count and cal_timeout in
       the scratch runs made while they were written).
   * - T4
     - In the late_light setup READY rose with the offset loop still railed, stayed up while
       railed was high for 986 words, and 3 errors followed, because the sequencer read
       railed only in SETTLE.
     - Serious
     - CHECK needs railed low for 4 words before READY. Railed held high for 256 words in
       READY returns the lane to SETTLE with the sticky bit offset_railed (STATUS bit 15),
       and shorter chatter leaves READY alone. A CHECK that times out with the lock held
       has waited on railed and returns to SETTLE with the same bit (failure note 15.3).
     - Logic bench cases late_light, railed_in_ready and railed_chatter.
   * - T5
     - The model budgets the mean skew over the codes and lines the aggressors up with the
       victim.
     - Moderate
     - The model reads each code's E90, D180 and E270 decision errors from
       ``pi_decision`` and takes the code whose skew term is largest. Each aggressor is
       budgeted at its worst phase within the UI on the pulses' 5 ps grid, in the eye,
       the voltage terms and the crosstalk term. The lane deck, its training and its
       model eye send the aggressors' bits 175 ps after the victim's, the model's worst
       phase at tt rounded to the grid.
     - Row timing_margin (0.148 UI at ss_hot to 0.214 UI at tt in the clean-clone CI run
       on the balanced clocks, against 0.159 and 0.218 UI with the mean skew and aligned
       aggressors), ``tests/test_budget.py`` (the worst code in both orders),
       ``tests/test_pda.py`` (two aggressor phases in both orders, and a grid too coarse
       for a known peak refused) and ``tests/test_lane.py`` (the deck's aggressor
       delay).
   * - T6
     - Skew and duty error move with the code, and no loop can correct the ck0 to ck180
       spacing.
     - Serious
     - Held 30 ns, the clocks showed no code-dependent error. The spread was the loops
       settling after each 2 ns code, and ck0 was 3 to 4 ps late from the divider's load
       (failure notes 9.6 and 9.7). ck90, ck180 and ck270 now carry four idle flip-flops
       each, so the two paths of each pair are identical by construction, and the
       decision bench holds the sweep's worst skew and duty codes with the loops closed.
     - Rows clock_skew and clock_duty at the held codes (0.08 to 1.33 ps and 0.55 to
       1.65 ps in the clean-clone CI run on the balanced clocks), and
       ``tests/test_clocks.py`` (known skews in both orders, a swapped pair and a missing
       clock).
   * - T7
     - Kickback is mostly common mode, and its differential part lands on the
       complementary sampler.
     - Moderate
     - Not fixed (failure note 6.6). ``sampler_bus`` clocks four samplers 250 ps apart on
       one pair of nodes behind 330 Ohm and reads each one's differential and common-mode
       kick at every other sampler's decision instant. The worst is always D0's reset kick
       at D180's instant. In the clean-clone CI run on the complementary trim banks the
       kick through 330 Ohm was 78 to 90 mV, and on the bus 0.61 to 2.57 mV differential
       and 2.5 to 13.1 mV common mode, missed at tt and ss_hot.
     - Rows sampler_kickback, sampler_kick_differential and sampler_kick_common_mode,
       ``tests/test_sampler_bus.py`` (known kicks, swapped inputs and clocks, a missing
       clock).
   * - T8
     - The trim load moves the decision by 2.25 ps between codes 0 and -1.
     - Moderate
     - Complementary trim banks (failure note 6.5). The tail and the NMOS cross pair grew
       to keep code 0 within 300 ps at ss_hot with the heavier load. Two samplers at codes
       0 and -1 on one clock in a scratch deck moved by 0.02 ps or less at the four
       corners. ``pi_decision`` reads 1.35 to 1.68 ps in the clean-clone CI run, which is
       its bisection's resolution and the unequal effect of the range ends' offset on its
       rising and falling steps, so the plan's 0.5 ps is not shown by a bench and stands
       in ``signoff/pending`` as sampler_trim_shift.
     - The decision deck (``trim_shift_ps``), rows sampler_resolve, slicer_offset,
       sampler_trim_step, sampler_trim_top and sampler_trim_bottom.
   * - T9
     - The Cf zero adds no bandwidth, because a loop gain near 0.8 leaves the common gate
       setting the input.
     - Serious
     - A copy of the zero node's source returns the feedback current to the input, so the
       common gate carries about 45 uA and the loop gain is 2.5 to 3.1 (2.7 at ss_hot).
       Stage 1 of the LA has a lighter input, so the outputs' pole rose from 2.5 to
       3.1 GHz at ss_hot. The drawn TIA gives 1.65 GHz, 0.39 dB of peaking and 658 ps of
       settling at ss_hot. At ss_cold it peaks by 2.6 dB, the outputs' pole misses 4 GHz
       at every corner, and at ss_hot_lowrc and ff_hot_lv the bandwidth falls to 1.10
       and 1.16 GHz, under the specification's 1.2 GHz (failure notes 14.8 and 14.9).
       Without Cf the margin at ss_hot falls from 0.159 to 0.145 UI, not under the row
       (0.148 to 0.142 UI at ss_hot and 0.156 to 0.137 UI at ss_cold with the worst-code
       skew and worst-phase aggressors, in the clean-clone CI run on the balanced clocks),
       so fault ``tia_zero`` stays in ``signoff/pending``. Fault ``la_miller`` is
       planted on the same row instead, and the clean-clone CI run caught it at every
       corner (-1.12 to 0.099 UI, note 14.10).
     - ``tia_ac`` rows tia_loop_gain, tia_bandwidth_target, tia_input_pole,
       tia_output_pole, tia_peaking and tia_settling, row timing_margin, and faults
       ``tia_zero`` and ``la_miller``.
   * - T10
     - The input pole and zero come from an ill-conditioned split at one frequency.
     - Moderate
     - ``tia_ac`` reads the input conductance at 10 MHz with and without the zero node held
       at AC ground, and the input capacitance at 200 MHz with it held, so no figure
       divides by a small difference. It prints the loop gain, the pole, the lag, the
       outputs' pole, the group-delay spread and the step's overshoot and settling.
       ``tests/test_tia_ac.py`` runs the bench's own measurement on an ideal loop with an
       output pole, wiring on the zero node and a lag behind the feedback gate. The old
       split read 2.03 mS and 472 fF there against 1.0 mS and 400 fF, and the bench
       reads both within 0.1 %.
     - Row tia_zero_placement, now aimed at 1.6 to 3 and missed at tt, ss_hot and
       ff_cold, and ``tests/test_tia_ac.py``.
   * - T11
     - The balance amplifier's output device is in triode at ss_cold, and the model bench
       crashes on the Cf-less copy.
     - Moderate
     - A deck that fails only in its operating point reruns without the direct attempt,
       and the Cf-less copy gives a margin at every corner (failure note 10.5). The
       balance amplifier's PMOS devices are 32 by 2 um, and the lighter common gate leaves
       cascode_bias at 1.58 V at ss_cold, so xamp_out has 134 mV across it against a
       saturation voltage of 95 mV (schematic operating point).
     - The dcoc and TIA rows at ss_cold, ``tests/test_ngspice.py``, and fault
       ``tia_zero`` at every corner.

9 Findings of the review of the revised plan
============================================

A further reading of the revised plan found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The revised TIA rules contradicted each other, and no loop met them all.
     - Serious
     - The TIA is built to the new levels where the drawn circuit reaches them. Loop gain,
       bandwidth at ss_hot and transimpedance rows are met. The input pole (0.91 GHz at
       ss_hot), the outputs' pole, peaking and settling at ss_cold, the lag's place at
       ff_cold, tt and ss_hot, and Cf's share of its node (about 0.43) are missed and
       stand in ``signoff/pending`` (failure notes 14.8 to 14.10).
     - ``tia_ac`` rows and fault ``tia_zero``.
   * - P2
     - With a correction range of -10 to +100 uA, a bright input sits at the top of the
       offset loop's range and railed, so with READY needing railed low it never trains,
       and a dark offset beyond -10 uA reports an offset time-out instead of loss of
       signal.
     - Serious
     - The offset loop corrects about -69 to +196 uA with a 280 uA sink and a 70 uA
       source. The plant's loop corrects -60 to +180 uA, with an average photocurrent
       and an input offset of 13 uA sigma, above the 8.1 to 11.4 uA of the mismatch run,
       and READY
       leaves only on railed held for 256 words.
     - ``dcoc`` rows dcoc_range_sink and dcoc_range_source, the error and quiet rows at 0
       and 100 uA with +52 and -52 uA of input offset, the rows of
       ``signoff/mismatch.toml``, and logic bench cases
       bright_start_p4sigma, bright_start_m4sigma, dark_offset_p4sigma and
       dark_offset_m4sigma.
   * - P3
     - A duty corrector on one clock pair cannot see the delay between ck0 and ck180.
     - Serious
     - The two paths of each pair are identical by construction once the four phases
       carry equal loads (case T6), and the held codes show it at the sweep's worst codes
       at every corner.
     - Rows clock_skew and clock_duty.
   * - P4
     - The allowed CDR gains exceeded the dither budget, and the dither was the worst word
       of a short run.
     - Moderate
     - GAINS clamps the proportional step to at most 1/16 LSB and the integral step to at
       most 2^-12 LSB on write. The model takes its dither from the tracking errors of both
       ppm runs at a stated probability of 1e-4 a word (32,000 words, about 3 beyond it a
       side), with vote jitter from the 2 uA rms input noise, the comparators' noise and
       3 ps rms RJ.
     - The logic bench's registers case (the clamp), ``tests/test_budget.py`` (the
       quantile on a known distribution), and row timing_margin.
   * - P5
     - Settled clock loops at every code would break the CPU budget.
     - Moderate
     - The 64-code sweep stays open-loop at 2 ns a code, two codes are held 60 and 34 ns,
       and the trim shift is measured at the first held code. The lane deck starts both
       duty-cycle loops at the bias that the decision bench settles to (failure note 9.8).
     - Each bench's printed ``cpu_s``, and ``tests/test_lane.py`` (the deck's start).

10 Findings of the review of the rebuilt loop, the samplers and the retimed logic
==================================================================================

The landed lane was read again with its rebuilt TIA loop, its balanced clocks, its
complementary trim banks and its routed logic, and a clean-clone CI run was timed stage by
stage. A reading of the plan revised after it followed (cases V1 to V5). The repairs made
so far are listed first, and the cases whose parts are not built yet follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U9
     - GAINS clamped kp to 4..14 and ki to 12..15 each alone, so it admitted pairs with no
       phase margin at 4 words of latency. In the model's CDR at tt and +100 ppm, kp 10 gave
       8 LSB of tracking error and kp 14 lost lock.
     - Serious
     - regs holds the pair to kp <= ki - 6, kp + ki <= 18 and ki = 15 only at kp = 4, which
       leaves seven pairs. A written ki below 12 reads 12, and a written kp outside the
       pairs reads the largest kp admitted for that ki, so (8, 14) reads (4, 14). The
       model's filter refuses any other pair.
     - ``tests/test_cdr.py`` (the admitted pairs and the clamp both ways), and the logic
       bench's cases gain_clamp (all 256 writes against the model's clamp) and registers.
   * - V1
     - kp <= ki - 6 alone admits (8, 14), (7, 13) and (6, 13), which slip cycles while they
       pull in from a cleared frequency register.
     - Serious
     - kp + ki <= 18 as well, and ki = 15 only at kp = 4. Every admitted pair pulls in from
       a cleared register at +100 and -100 ppm on the tt plant with no word past 0.25 UI
       after 512 words, and six of the seven keep the dither at 1e-4 a word within 1.2 LSB
       (0.86 to 1.14 LSB). The pair (4, 15), integral path off, dithers 1.67 LSB and stands
       in ``signoff/pending`` as cdr_dither_integral_off.
     - ``tests/test_cdr.py`` test_admitted_pair_pulls_in_and_tracks, with (4, 15) kept as a
       listed miss (a strict xfail), and a control run of (8, 14) that must pass 0.25 UI.
   * - U10
     - The logic bench missed six RTL slips at exact counts and limits.
     - Moderate
     - New cases deser_load_phase0 to 3, gain_clamp, register_map, timeouts, check_railed,
       railed_low_count, railed_count, freq_limit_p600, freq_limit_m600 and
       cdr_filter_limits, 44 cases in all. Each of the six slips, applied to a scratch copy,
       failed at least one of them.
     - The logic bench, and faults ``railed_255`` and ``timeout_swap`` on row
       logic_failures.
   * - U11
     - cdr_filter's pass_down compared freq[11:0] below the integral step, so a step from
       -4096 plus the step reached -4096.
     - Moderate
     - pass_down compares freq[11:0] at or below the step.
     - The logic bench's cdr_filter_limits (cdr_filter against the model's filter word for
       word at both limits, at (6, 12), (5, 13), (4, 14) and (4, 15)) and freq_limit_p600,
       both of which fail on the old RTL.
   * - U12
     - CI took 108 minutes and about 31,400 CPU s, because its cores waited for the flow on
       one thread and for faults aimed at the model bench.
     - Serious
     - Partly fixed. The flow runs pin access once and starts routing from fewer
       violations, the clock rows read the model bench's own decision deck in place of a
       third run, fault tia_zero is aimed at tia_ac and tia_zero_placement at tia_loop, the
       TIA's configuration runs beside the lane's, four decks were shortened within 2 % or
       1 ps of their figures, and the lane's operating point starts from the constant-gm
       bias's own levels (``doc/run_time.rst``). The clean-clone CI run of commit a22e41a
       took 29.7 minutes and 10,505 CPU s on 8 cores with the mismatch runs, and those of
       commits 3d0602c and d0e9cb6 33.9 and 40.7 minutes, and that of commit 063d438 27.3
       minutes, and that of commit 440d5e2 31.6 minutes and 11,522 CPU s, and that of
       commit 6f56cac 30.3 minutes and 11,235 CPU s, and that of commit e02a263 28.4
       minutes and 10,600 CPU s, so the CPU budget is met and the 30 minutes follow the
       machine's scatter.
     - The README's table of each run folder's CPU seconds from a clean-clone CI run
       (``tools/cpu_watch.tcl``, ``tests/test_cpu_watch.py``), and pending rows ci_time
       and slicer_cpu_time.
   * - V2
     - The CPU budget did not close on its own lines.
     - Moderate
     - The plan's CPU budget is taken as given, and each bench's time-out
       is set to at least 1.5 times its CPU seconds at its slowest corner.
     - Each bench's ``minutes`` in ``signoff/tabrec.toml`` against the README's table.
   * - U1
     - The Cf zero carried about 2 % of the bandwidth at ss_hot (1.653 GHz with Cf and 1.616
       GHz without, extracted TIA), and row tia_zero_placement compared the lag with a pole
       that does not set the bandwidth.
     - Serious
     - Partly fixed. A 3:4 feedback mirror on a weaker loop with a 4.7 x 4.7 um Cf gives
       1.571 GHz with Cf and 1.352 GHz without at ss_hot, and 1.515 and 1.191 GHz at
       ss_cold, on the extracted TIA (clean-clone CI run of commit 6f56cac), so the
       specification's 1.2 GHz refuses
       the copy without Cf at ss_cold. Cf carries 14 % at ss_hot against the fifth aimed at.
       Attempts that reached a fifth there moved the TIA's input offset past the offset
       loop's range (``doc/failures.rst`` 14.11 and 14.12). The placement row now reads the
       lag over the lag-free closed-loop pole of the broken loop
       (``tia_loop.zero_to_loop_pole``), 1.79 to 2.97 over the corners.
     - Fault ``tia_zero`` on row bandwidth, ``tia_loop`` with ``tests/test_tia_loop.py`` on
       known loops, fault ``tia_zero_placement``, row tia_bandwidth_target, and pending rows
       tia_bandwidth_without_cf and timing_margin_hold.
   * - U2
     - The 2.55 dB of peaking at ss_cold was the loop's shape past crossover (gain margin
       8.7 dB).
     - Serious
     - Fixed for the loop. The TIA's ib and izero come from a beta multiplier on the loads'
       poly (``spice/gm_bias.spice``), and the weaker loop keeps a gain margin of 14.1 dB or
       more at the four corners with the loop broken at the feedback gate. The figure of row
       tia_peaking at ss_cold, 0.80 dB, now comes from the offset loop's rise between 1 and
       10 MHz, the sweep's lower end, and stands in ``signoff/pending``.
     - Row tia_gain_margin (``tia_loop``), rows gm_bias_start and gm_bias_gm_r
       (``benches/gm_bias.sp``, start-up from zero current at every corner, with
       ``tests/test_gm_bias.py`` on stand-ins of known gm and resistance), and pending row
       tia_peaking.
   * - U3
     - At ss_hot_lowrc the schematic TIA gave 1.066 GHz against 1.2 GHz.
     - Serious
     - Fixed by the constant-gm bias of U2. The drawn TIA gives 1.30 to 1.87 GHz at the six
       crossings, 1.64 GHz at ss_hot_lowrc (``doc/crossed_corners.rst`` section 7).
     - ``tia_ac``, ``tia_loop`` and ``gm_bias`` at the crossed corners, outside CI.
   * - V3
     - The cited weaker-loop variant broke the TIA's own rows (loop gain 2.02, 913 ps of
       settling).
     - Serious
     - Not met. Seventeen schematic variants and fourteen drawn attempts are recorded with
       their figures in ``doc/failures.rst`` 14.11 and 14.12. The drawn TIA of failure note
       14.14 meets the loop-gain, gain-margin and settling rows at the four corners, with
       1.571 and 1.352 GHz with and without Cf at ss_hot (design runs), and misses the
       transimpedance target and the peaking figure.
     - ``tia_ac`` and ``tia_loop`` on the schematic and the drawing, and pending row
       tia_variant.

The cases below are not built yet. Each stands in ``signoff/pending`` under the row or part
that it names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U4
     - The sampler benches drive the comparators through a 330 Ohm resistor, which the LA
       does not present.
     - Moderate
     - Not built yet. Every sampler bench driven by the front's own last LA stage, calsw and
       sense resistor.
     - Pending row sampler_bench_source.
   * - U5
     - The bus row reads one instant on a steep edge.
     - Moderate
     - Not built yet. A threshold-shift figure with the neighbour deciding a 1, a 0 and held
       in reset, carried into the model as a post-cursor.
     - Pending row sampler_threshold_shift.
   * - U6
     - The model's voltage budget has no slicer terms.
     - Moderate
     - Not built yet. Half the hysteresis, the threshold shift and half a trim step off the
       opening, and the comparator's noise in quadrature.
     - Pending row model_slicer_terms.
   * - U7
     - Nine attempts inside the StrongARM missed the kick rows.
     - Serious
     - Not built yet. A preamplifier with its trim as a current DAC into its loads ahead of
       each StrongARM.
     - Pending rows sampler_kickback, sampler_kick_differential,
       sampler_kick_common_mode, cell_preamp and fault_preamp_trim_sign.
   * - U8
     - strongarm_cm sweeps its input common mode above the supply at 1.71 V.
     - Moderate
     - Not built yet. A sweep from vdd - 0.16 to vdd - 0.05 V.
     - Pending row sampler_common_mode_sweep.
   * - V4
     - With 31 codes a side, the trim's range and step rules cannot both hold over the
       corners.
     - Moderate
     - Not built yet. A seventh trim bit, or a DAC unit that tracks the pair's gm.
     - Pending row preamp_trim.
   * - V5
     - A preamplifier's delay lies between the slicer input, where the eye is taken, and the
       decision.
     - Moderate
     - Not built yet. pi_decision applies its data step at the preamp's input.
     - Pending row preamp_aperture.

11 Found by mismatch runs
=========================

The case below was found by runs with the kit's mismatch models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - Under mismatch the TIA's offset (48 to 66 uA sigma), the offset loop's own offset
       (51 to 65 mV) and ck0's lost edges at ss_cold broke PRBS7.
     - Serious
     - Failure notes 14.14, 5.8 and 9.10.
     - ``signoff/mismatch.toml``.
