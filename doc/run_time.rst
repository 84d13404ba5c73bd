.. ------------------------------------------------------------------------------
.. run_time.rst    CPU time of the sign-off and its benches
.. ------------------------------------------------------------------------------

===========================
Tabrec sign-off run time
===========================

1 Budget
========

CI must finish within 30 minutes of wall time and 13,000 CPU seconds on 8 cores, with no
bench-corner run over 10 minutes (the lane's over 14), and with every row, corner, mismatch
sample, lane bit count and planted fault still run. Every bench's time-out is at least 1.5
times its own CPU seconds at its slowest corner, so that a bench left alone on one core
still finishes. The measured run of each bench and fault is in the README, from
``build/cpu_watch.tsv`` of a clean-clone CI run. ``tools/cpu_watch.tcl`` writes that table
from ``/proc`` beside signoff, and counts each process of a run folder once, sampled every
half second.

The figures of sections 3 and 4 come from design runs made while five other design jobs
loaded the machine (load average 6 to 10 on 8 cores). Under that load one deck read up to
1.7 times its CPU seconds of a quiet run, so each change below was timed side by side with
today's setting, and its saving is quoted from that pair or from ngspice's own counts of
Newton iterations and time points.

In the clean-clone CI run of commit 3d0602c on a quieter machine the whole run took 33.9
minutes and 8,651 CPU seconds. The flow (811 CPU s), the model bench (176 to 203 CPU s a
corner), the lane (354 to 468), the interpolator benches (98 to 148 together), the other
block benches (about 980 with the TIA's own configuration) and edge_votes with the logic
bench (374) met their budgets there, while the wall time, the slicer's samples (1,264 CPU
s) and the logic faults (837) did not. The deck tia_ac, unchanged since the run of commit
22b57c3, took 56 to 61 CPU s a corner there against 224 to 247 s, so most of that drop is
the machine's. The attempts of section 4 were made against the earlier figures.

The clean-clone CI runs of commits a22e41a and 063d438 took 29.7 and 27.3 minutes and
10,505 and 10,139 CPU seconds with the mismatch runs of ``signoff/mismatch.toml`` (2,014 CPU
s), so the wall time and the CPU budget were met in both. The flow took 348 and 347 CPU s
and 8.1 minutes in each, against 811 to 996 CPU s before with the same scripts, which is
again the machine's scatter. The logic faults took 351 and 311 CPU s, within their 600.
The slicer's samples (781 and 815 CPU s) still miss their 700. On 2 cores the later run's
CPU seconds would take about 85 minutes, an estimate and not a run.

The clean-clone run of commit 440d5e2, with only the benches' shared entry point changed,
took 31.6 minutes and 11,522 CPU seconds, so the 30 minutes were missed there. Its lane at
ss_cold took 831 CPU s and 15.2 minutes, over the lane's 14, and the mismatch runs 2,299
CPU s. On 2 cores its CPU seconds would take about 96 minutes, an estimate.

The clean-clone run of commit 6f56cac, with the offset loop's two-path error amplifier and
the converters' one-finger first inverters, took 30.3 minutes and 11,235 CPU seconds. The
lane took 509 to 676 CPU s a corner and at most 12.8 minutes. Its run of commit 0b26308
before had fallen back to ngspice's transient operating point at ss_hot, 1,320 CPU s
(``doc/failures.rst`` 5.10). The mismatch runs took 2,469 CPU s, front_offset 867 of them
against 582 in the run of commit a22e41a, with about as many of its 300 operating points
reached by true gmin stepping in both (177 and 187), so that rise was not traced. With
the drawn TIA's configuration after them on their two cores they set the end, 16 s past
the 30 minutes. On 2 cores its CPU seconds would take about 94 minutes, an estimate.

The clean-clone run of commit e02a263, the same design with only documents and comments
changed, took 28.4 minutes and 10,600 CPU seconds, with front_offset at 795 CPU s and the
lane at 485 to 646 CPU s a corner and at most 11.9 minutes. On 2 cores its CPU seconds
would take about 88 minutes, an estimate.

2 Changes of structure
======================

The changes below remove runs without touching a deck.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Saving
   * - The clock rows clock_skew and clock_duty read ``model.skew_ps`` and ``model.dcd_ps``,
       and the separate ``pi_decision`` bench is gone.
     - The model and lane benches each run the decision deck ``benches/pi_decision.sp``
       already, so a third run of the same deck gave nothing new. The model bench prints
       the deck's held-code figures (skew_ps, dcd_ps, held_drift_ps and the held codes).
     - One decision deck a corner, 300 to 480 CPU s each.
   * - Fault ``tia_zero`` is aimed at row bandwidth of ``tia_ac``.
     - It reran the model bench at four corners. It is still not caught (section 7).
     - Four model-bench runs (678 to 783 CPU s each in the earlier clean-clone run) against
       four tia_ac runs (183 to 194 CPU s each in this one).
   * - ``signoff/tia.toml`` runs on two cores beside ``signoff/tabrec.toml``.
     - Its four tia_ac runs and its layout checks took about 10 minutes after the lane's
       run had ended.
     - Wall time only.

3 Deck changes kept
===================

3.1 tia_ac
----------

The deck runs under KLU, its stand-alone operating point is gone (vcm_v and offset_mv are
read from the step run's first point, which is the operating point), and it saves only the
five vectors that it reads. Under KLU the 1 ps transient took 93 CPU s against 174 s with
Sparse, while each operating point took 25 s against 19 s. Every printed figure at tt is
listed below, today's deck against the new one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - vcm_v, offset_mv
     - 1.2962, 0.0302593
     - 1.2962, 0.0302593
   * - zt_dbohm, bw_ghz, peaking_db
     - 64.8808, 2.11984, 0.435496
     - 64.8808, 2.11984, 0.435496
   * - delay_spread_ps, zero_ghz
     - 68.2407, 4.13121
     - 68.2407, 4.13121
   * - gate_ms, feedback_ms, loop_gain
     - 1.10528, 2.89301, 2.61744
     - 1.10528, 2.89301, 2.61744
   * - cin_ff, pole_ghz, zero_to_pole, out_pole_ghz
     - 501.727, 1.26831, 3.25725, 3.34253
     - 501.727, 1.26831, 3.25725, 3.34253
   * - overshoot_pct, settle_ps
     - 10.2489, 708.467
     - 10.2489, 708.466

At ss_hot, ss_cold and ff_cold every figure agreed within 7e-6 of its value, and settle_ps
read 658.427, 689.502 and 465.029 ps before and after. The bench took 954 CPU s over the
four corners before and 830 s after, in runs under similar load. The Cf-less copy of fault
``tia_zero`` also converges under KLU, at 1.616 GHz at ss_hot (design run).

3.2 tia_noise
-------------

The separate 10 MHz AC run and its operating point are gone. The transimpedance is the ratio
of the output noise density to the input-referred density at the noise sweep's 10 MHz point,
and the deck fails when the sweep has no such point. irn_ua read 0.882856 uA before and
0.882857 uA after at tt, and the bench took 139 CPU s over the four corners against 200 s.
``tests/test_tia_noise.py`` holds the ratio on known resistors.

3.3 Decision deck
-----------------

The second held code is read 34 ns after it is set and checked 27 ns after, in place of 40
and 30 ns, and the transient stops at 259 ns in place of 265 ns. The first held code keeps
its 60 ns, which the decision search fills. The drift check still fails the skew and duty
figures above 0.5 ps. At ss_hot all 304 printed figures were identical. At ss_cold only
decision_ps_17, the second held code's instant, moved (62.4 to 62.6 ps), and held_drift_ps
read 0.3 ps against 0.2 ps. Readings at 24 and 18 ns failed the drift check (1.8 ps), so no
shorter hold is used. The change removes about 2 % of the deck's Newton iterations.

3.4 Model pulse deck
--------------------

The pulse deck's largest step is 15 ps in place of 10 ps, which took the deck from 82.7 to
61.7 CPU s side by side at ss_hot. The tolerances abstol 1e-10 and reltol 1e-4 cost nothing
(reltol 1e-3 gave the same time points and time) and stay. The model bench's figures at
ss_hot are listed below, with the same decision log and sweep, and with a 5 ps run as a
finer reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps (before)
     - 15 ps (after)
     - 5 ps
   * - margin_ui
     - 0.147674
     - 0.145867
     - 0.146018
   * - eye_mv
     - 169.814
     - 169.494
     - 170.103
   * - half_width_ui
     - 0.258
     - 0.257
     - 0.258
   * - dither_ui, tracking_worst_ui
     - 0.0375961, 0.0402329
     - 0.0384028, 0.0414349
     - 0.0392523, 0.0420721
   * - pulse_mv, gain_kohm, curve_gain
     - 1091.4, 26.2454, 0.968136
     - 1091.71, 26.245, 0.968178
     - 1091.22, 26.2458, 0.968157
   * - isi_ua, crosstalk_ua, q_vertical
     - 2.05751, 1.30595, 8.60919
     - 2.06828, 1.30587, 8.60628
     - 2.04929, 1.30603, 8.61093
   * - lock_ps, aggressor phases (ps)
     - 523.626, 138.626
     - 523.825, 143.825
     - 523.507, 143.507

Every figure lies within 2 % of its value before, and every timing figure within 1 ps
(margin_ui moved by 0.9 ps), except the aggressor phases, which lie on the pulse table's 5
ps grid. They moved by one grid step toward the 5 ps reference. The figures of the model's
CDR runs (dither_ui, tracking_worst_ui) are chaotic in their input: 1 uV of seeded noise on
the pulses moved tracking_worst_ui by 19 %, so they are held to 1 ps as timing figures and
not to 2 %. A 20 ps step moved half_width_ui by 1 to 1.5 ps and margin_ui by 1.6 ps, and was
not taken. The lane run at ss_hot with this change trained to the same code (52) and trims
(-1, 0, -1, 0), and its transistor figures were unchanged.

3.5 Flow
--------

Pin access of the 4,860 placed cells took 4.5 to 7 minutes a run on one thread, and the
stock flow ran it three times (global routing, detailed routing, and the antenna pass after
it). Detailed routing started from 2,150 violations, and the stock schedule rips up and
reroutes every net in its first three passes, so each pass cost 2 to 4 CPU minutes. The
flow now makes the changes below, chosen from ten recorded attempts (section 4.6). The
SDC, its derate and the RTL are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Reason
   * - One free site either side of every cell in placement
     - Each cell becomes a row of its own for pin access, whose checks between
       neighbouring cells' access patterns vanish, and routing starts from fewer
       violations.
   * - Global routing sees 30 % of met1's capacity
     - The router keeps met1 for pin landings, and the first detailed pass met 1,023
       violations against 2,150.
   * - Detailed routing reuses the pin access of global routing (``-no_pin_access``) and
       runs its schedule one pass at a time (``flow/detail_route_steps.tcl``), leaving
       out the third full rip-up
     - Pin access runs once, and a full rip-up costs as much as the first pass.
   * - Antennas are repaired on the global routes with a 20 % margin, and after detailed
       routing only where a net still breaks the rule
     - The antenna pass after detailed routing reruns pin access over the whole design.
   * - The hold repair after global routing may not use delay cells
     - With them it put a 1.3 ns dlygate4sd3_1 on the shared input net d[4] for a 0.15 ns
       hold deficit, which cost deser/d_last[4] 1.34 ns of setup at the slow corner.
   * - IR drop is not analysed in the final report
     - It is no figure of this bench.

One complete single-thread run of the chosen flow took 998.7 CPU s and 1,027 s of wall
time, with two flows on the machine at a load of about 3, and gave setup slack of +0.0576
ns (slow) and +1.5614 ns (fast), hold slack of +0.1626 and +0.1037 ns, no routing DRC or
antenna violation, and 4,927 cells on 40,678 um2 at 48.7 % of the core (design run). The
slow corner's margin sits on bbpd/vote_up, and one attempt with another repair margin moved
that path by 66 ps and failed it by 8 ps, so the margin is thin.

Under signoff the flow bench runs on one thread, because signoff sets OMP_NUM_THREADS=1 and
``nproc`` then answers 1. In the clean-clone CI run of commit 3d0602c it started 7 minutes
into the sign-off and took 14.4 minutes, the last 9 of them alone on the machine, while the
planted faults waited for it. Run by hand with OMP_NUM_THREADS=1 and 8 cores, the flow
gave the same setup and hold slack at both corners, no routing DRC or antenna violation and
the same 4,927 cells, in 481 s of wall time and 1,225 CPU s (design run). With ``nproc
--all`` in ``flow/run.tcl`` the clean-clone CI run of commit bde1d04 took 37.2 minutes and
10,972 CPU s, and the flow bench there started 8.6 minutes in and took 1,812 CPU s and 14.0
minutes, no shorter than on one thread, since its early stages met the lanes and the
slicer's samples on a loaded machine. The change was withdrawn, and the flow runs on one
thread again.

3.6 Operating point of the constant-gm bias
-------------------------------------------

With the TIA on its beta multiplier, the lane deck's operating point at ss_hot failed
dynamic and true gmin stepping and source stepping, and ngspice fell back to its transient
operating point, which was still running after 11.5 CPU minutes when it was stopped. A
nodeset of the bias's four inner nodes at that corner's own levels let dynamic gmin
stepping finish, while levels 30 mV off failed the same way. The lane, edge_votes and the
model's pulse and sweep decks now take the nodeset from an operating point of the bias
alone at the corner (``tabrec.characterise.bias_levels``, about 1 CPU s). The model bench
at ss_hot printed the same figures with and without it, except tracking_mean_ps (0.57776
against 0.57778 ps, a figure of the chaotic CDR runs). The lane at ss_hot then took 323 CPU
s in all, against 401 s for the design before on the same quiet machine (design runs).

4 Attempts that missed their budgets
====================================

4.1 Interpolator benches
------------------------

The three interpolator benches took 749 CPU s a corner at ss_cold before the change of 3.3,
against 300 s, and that change saves about 2 % of the decision deck. Their cost follows the simulated time,
because matrix loads of about 500 BSIM4 devices take 78 % of it and the Newton iterations
hardly move with the step. The attempts on ``pi`` at ss_cold are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - ``.option bypass=1``
     - 16 % faster on a short deck, inl_deg 3.998 to 4.097 deg (2.5 %), refused.
   * - 25 ps step
     - No gain visible, four code phases moved past 1 ps (up to 1.32 ps), refused.
   * - 2 ns dwell in place of 3 ns
     - Phases read 1 ns earlier in each code differ by up to 9 ps, so the codes are not
       settled, refused.
   * - Gear integration, PWL bench clocks, 50 ps step with trtol 1
     - Phases moved by 0.8 to 8 ps, or the deck took longer, refused.
   * - ``pi_boundary`` with bypass and a 25 ps step
     - 156.5 CPU s against 207.3 s side by side at ss_cold, intervals within 0.81 ps at
       ss_cold and ss_hot, but 11 edges lost at ff_cold in the clean-clone CI run (failure
       note 9.9), withdrawn.

On the decision deck, behavioural bench clocks (alone, and with bypass) moved the sampler
lines by up to 3.7 ps, and held codes chosen from near ties changed. The stop and resume
loop of the decision search costs about 5 % of the deck, and the loops are at their settled
bias when each held code starts, so an earlier start would not shorten the hold.

4.2 Lane and edge_votes
-----------------------

The lane's transistor deck took 578.8 CPU s at ss_hot (2.0 s a bit) against about 460 s.
Its operating point costs 174 CPU s at ss_hot and 150 s of each 328 s edge_votes segment at
tt, because dynamic gmin stepping fails there before true gmin stepping succeeds. The
attempts are listed below, each on the whole 144.5 ns deck at ss_hot unless stated.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 45 ps step limit
     - 625.9 CPU s, sampling_offset_ps moved 1.2 ps and the votes from 124/5 to 107/22.
   * - 60 ps step limit, reltol 3e-3
     - Past 647 and 660 CPU s when stopped.
   * - reltol 4e-3
     - 581.7 CPU s, eye_centre_ps moved one 10 ps grid step.
   * - Source stepping after gmin stepping (gminsteps 10)
     - Operating point 32 s against 174 s at ss_hot, but source stepping fails at ss_cold
       and ff_cold at ``xagg1.xdcoc.vref`` and ngspice falls back silently to its
       transient operating point (failure note 8.3), refused.
   * - gminfactor 3 and 100 (edge_votes segment at tt)
     - 177.2 and 140.6 s against 150.4 s, and at 100 clk125 starts metastable, refused.

edge_votes runs the lane deck twice at tt and took 663 CPU s against about 300 s, with the
same attempts.

4.3 Slicer mismatch run
-----------------------

The 25 samples at tt took 1,809 CPU s against 700 s. About 600 of each sample's 708
simulated ns are the trim searches, whose length the RTL's word count sets, and every
printed figure is quantised (trim codes and bisection bins of 0.25 and 1 mV), so a solver
change either leaves a sample's figures equal or moves one by a whole bin. The attempts on
sample 1 are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - 60 ps step limit
     - 62.7 CPU s against 84.8 s, trim_code_neg 12 to 11, offset_neg_mv 0.125 to 1.875 mV.
   * - ``.option bypass=1``
     - 77.5 CPU s, every figure equal, inside the load's scatter.
   * - reltol 2e-3
     - 75.5 CPU s, trim_code_neg 12 to 9, offset_neg_mv 0.125 to 3.875 mV.
   * - Clock as a B source without breakpoints
     - 71.2 CPU s, offset_mv 0.125 to 0.375 mV.

4.4 Other analog benches
------------------------

The other block benches took 2,802 CPU s over the four corners before and about 2,617 s
after the changes of 3.1 and 3.2, against 1,000 s. On tia_ac a 2 ps step moved settle_ps by
1.28 ps, and source stepping made it jump from 708 to 537.6 ps, because the step's
undershoot near 900 ps touches the 2 % band within 1.5e-4, so the 1 ps step and gmin
stepping stay. On dcoc a 500 ns step moved err100_mv by 70 %, fewer saved vectors saved
nothing measurable, and KLU failed every operating point.

4.5 Logic bench and its faults
------------------------------

The logic bench grew from 136 to about 220 CPU s with the cases of design review U10, so
its five planted faults took about 1,100 CPU s against the 600 s of the budget in design
runs, and 311 to 351 CPU s in the clean-clone CI runs of section 1.

4.6 Flow
--------

The chosen flow missed the 900 CPU s by about 100 s in the runs before commit a22e41a,
and met it with 348 CPU s after (section 1). The attempts are listed below, each a
single-thread run (A0 to A8 under a load of 8 to 10, B1 to B3 under about 3).

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Attempt
     - Change
     - Result
   * - A0
     - Detailed routing reuses global routing's pin access
     - Same 2,150 first-pass violations as with pin access rerun, stopped after two passes.
   * - A1, A2
     - Padding, pin access once, antenna margin, and in A2 met1 capacity cut to 30 %
     - A2 complete, 1,166.5 CPU s, setup -0.308 ns (a delay cell on d[4]).
   * - A3
     - A2 with 152 rare masters left out and met1 at 10 %
     - Pin access 152 s, but setup -0.375 ns after global routing, and global routing
       stopped with GRT-0183.
   * - A4, A5
     - No padding, met1 at 30 % for global routing only, and in A5 single-step routing
       without the third full rip-up
     - A5 complete, 2,092.3 CPU s (585 s of it an antenna pass), setup +0.188 ns.
   * - A6
     - A5 with padding
     - 1,079.7 CPU s, setup -0.307 ns (a delay cell on d[4]).
   * - A7, A8
     - Diode-only antenna repair, and the antenna pass without pin access
     - Stuck at 8 to 13 violations, and a router crash on the new diode.
   * - B1
     - A6 with no delay cells in the hold repair after global routing
     - Chosen, 998.7 CPU s, setup +0.058 ns.
   * - B2
     - A6 with no hold repair after global routing and 0.4 ns of hold margin after the tree
     - About 390 hold buffers (10.2 % more area) and setup -0.79 ns estimated after global
       routing, stopped.
   * - B3
     - B1 with 0.3 ns of setup margin after the tree
     - 976.9 CPU s, setup -0.008 ns.

4.7 Operating points
--------------------

The lane deck's operating point costs 55 to 170 CPU s a corner, because ngspice's dynamic
gmin stepping stalls where latches pass near their metastable point. ``.option noopiter``
skipped only the first plain Newton solve (2 to 3 s a deck, with every node equal to 12
digits), and was not taken, since it saves less than the load's scatter and would turn the
operating-point retry of ``model/tabrec/ngspice.py`` into a repeat of the failed run.
Sparse in place of KLU was slower, a nodeset of the offset loops' ladders gained nothing,
and itl2 at 100 moved 46 flip-flop nodes by 34 uV, so none was taken (design runs at tt).
