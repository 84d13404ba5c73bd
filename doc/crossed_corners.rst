.. ------------------------------------------------------------------------------
.. crossed_corners.rst    Block benches at crossed corners
.. ------------------------------------------------------------------------------

==========================
Tabrec crossed corners
==========================

1 Corners
=========

The four locked corners pair slow transistors with high resistance and capacitance at low
supply, and fast transistors with low resistance and capacitance at high supply and
-40 °C. The specification allows any supply from 1.71 to 1.89 V at any temperature from
-40 to 105 °C, so each block's shortest bench was also run at the six crossings below.
The kit's header accepts the skewed processes sf and fs, and both are included.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 14 12 36

   * - Corner
     - Process
     - Supply
     - Temperature
     - R and C
     - Crossing
   * - ss_cold_hv
     - ss
     - 1.89 V
     - -40 °C
     - high
     - slow and cold at high supply
   * - ff_hot_lv
     - ff
     - 1.71 V
     - 105 °C
     - low
     - fast and hot at low supply
   * - ss_hot_lowrc
     - ss
     - 1.71 V
     - 105 °C
     - low
     - slow transistors with fast passives
   * - ff_cold_highrc
     - ff
     - 1.89 V
     - -40 °C
     - high
     - fast transistors with slow passives
   * - sf
     - sf
     - 1.80 V
     - 27 °C
     - typical
     - slow NMOS, fast PMOS
   * - fs
     - fs
     - 1.80 V
     - 27 °C
     - typical
     - fast NMOS, slow PMOS

The crossings are kept out of CI. ``corners/crossed.toml`` includes
``signoff/tabrec.toml`` and adds the six corners, so every bench and row of the sign-off
configuration is judged at them unchanged. The locked corners stay as they are.

2 Method
========

Each bench ran once at each crossing with ``signoff sim corners/crossed.toml BENCH
--corner NAME``. Every figure below comes from the schematic, with junction areas and
estimated wire loads. The slicer ran with two mismatch samples at fixed seeds, because
its rows are mismatch rows. ``make crossed`` repeats the whole set.

The lane itself is not run at the crossings. The bias block has no bench of its own,
since the ``tia_ac`` bench then fed each block from a bench current, so the bias mirror
was simulated only inside the lane.

These runs were made on the first TIA, before its redesign around the Cf zero and its
layout. The drawn TIA's runs of ``tia_ac``, ``tia_noise`` and ``dcoc`` at the crossings
are in section 6.

3 Results
=========

The table gives each row's figure at the six crossings, with the spread over the four
locked corners beside it. Every figure is from the final tree, after the mend of
section 4. A figure marked (u) meets its limit but is refused by sign-off's unit check,
as section 5 explains.

.. list-table::
   :header-rows: 1
   :widths: 22 9 11 8 8 8 8 7 7

   * - Row (bench)
     - Limit
     - Locked
     - ss_cold_hv
     - ff_hot_lv
     - ss_hot_lowrc
     - ff_cold_highrc
     - sf
     - fs
   * - Loss into 1 kOhm, dB (channel)
     - 8.1 to 9.1
     - 8.26 to 8.88
     - 8.70
     - 8.41
     - 8.88
     - 8.26
     - 8.44
     - 8.70
   * - Trace loss, dB (channel)
     - ≤ 0.1
     - 0.061
     - 0.061
     - 0.061
     - 0.061
     - 0.061
     - 0.061
     - 0.061
   * - Transimpedance, dBOhm (tia_ac)
     - ≥ 63
     - 65.2 to 67.8
     - 66.5
     - 66.4
     - 66.3
     - 66.5
     - 66.5
     - 66.6
   * - TIA bandwidth, GHz (tia_ac)
     - ≥ 1.2
     - 1.63 to 2.36
     - 2.43
     - 1.38
     - 1.31
     - 2.57
     - 1.99
     - 1.81
   * - Input noise, uA rms (tia_noise)
     - ≤ 2
     - 0.69 to 0.75
     - 0.77
     - 0.66
     - 0.64
     - 0.78
     - 0.72
     - 0.69
   * - LA gain, dB (la_ac)
     - ≥ 16
     - 21.9 to 28.0
     - 28.1
     - 16.9
     - 16.8
     - 27.6
     - 22.7
     - 22.8
   * - LA bandwidth, GHz (la_ac)
     - ≥ 2.2
     - 2.88 to 3.61
     - 3.65
     - 3.12
     - 2.94
     - 3.90
     - 3.37
     - 3.15
   * - Calibration residual, mV (calsw)
     - ≤ 2
     - 0.059 (u) to 0.166
     - 0.143
     - 0.056 (u)
     - 0.075
     - 0.123
     - 0.088
     - 0.095
   * - Offset loop settling, us (dcoc)
     - ≤ 60
     - 29.2 to 34.2
     - 34.3
     - 30.3
     - 32.3
     - 33.3
     - 31.9
     - 31.7
   * - Offset, dark, mV (dcoc)
     - ≤ 5
     - 0.19 to 0.43
     - 0.25
     - 0.16
     - 0.013 (u)
     - 0.39
     - 0.31
     - 0.20
   * - Offset at 100 uA, mV (dcoc)
     - ≤ 5
     - 1.21 to 2.14
     - 1.53
     - 1.78
     - 1.33
     - 2.03
     - 1.63
     - 1.21
   * - Loop phase margin, degrees (dcoc)
     - ≥ 60
     - 77.9 to 83.5
     - 77.8
     - 86.2
     - 86.4
     - 78.3
     - 83.1
     - 82.6
   * - Loop unity gain, kHz (dcoc)
     - ≤ 200
     - 89.8 to 164.7
     - 167.8
     - 71.6
     - 67.9
     - 161.0
     - 111.7
     - 115.6
   * - Wrong decisions over common mode (strongarm_cm)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Clock to q, ps (strongarm_cm)
     - ≤ 300
     - 160 to 300
     - 217
     - 230
     - 300
     - 161
     - 219
     - 231
   * - Kickback, mV (strongarm_cm)
     - ≤ 10
     - 61.9 to 73.7
     - 76.7
     - 60.2
     - 49.4
     - 89.8
     - 73.7
     - 66.5
   * - Offset after trim, mV (slicer, 2 samples)
     - ≤ 12
     - 1.88 (tt)
     - 1.88
     - 0.13 (u)
     - 1.88
     - 1.88
     - 1.88
     - 0.13 (u)
   * - Interpolator step, ps (pi)
     - ≤ 25
     - not run
     - 18.2
     - 19.5
     - 20
     - 16.7
     - 18.8
     - 18.8
   * - Interpolator INL, degrees (pi)
     - ≤ 15
     - not run
     - 1.40
     - 1.97
     - 1.51
     - 1.12
     - 1.31
     - 1.31
   * - Capture margin, ps (demux)
     - ≥ 150
     - not run
     - 322
     - 325
     - 267
     - 367
     - 332
     - 321

The other offset loop rows hold at every crossing. Both start-ups settle, the hold droop
is at most 0.0001 mV, the railed flag reads at least 0.9996 of vdd past either end of the
range and at most 0.0002 of vdd when settled. No trim search of the slicer ends at either
end of its range. The slicer figures come from the slicer_cal search bench, and its
locked figure is the same two-sample run at tt. The other demultiplexer rows hold at every
crossing too. Every loaded word equals the pattern, no storage node stops short of a rail,
the outputs change 0.43 to 1.25 ns after clk250 rises, and clk125 lies within 49 ps of
clk250.

The slicer, interpolator and demultiplexer benches were run last, on the tree with those
benches newly rebuilt, and the interpolator and demultiplexer were not run at the locked
corners with this configuration.

The kickback row is missed at every corner, locked and crossed, and stands in
``signoff/pending`` already. The crossing of fast transistors with high R and C is its
worst case (89.8 mV against 73.7 mV at ff_cold). These sampler figures come from the
comparator before its complementary trim banks and larger tail. The crossed corners were
not rerun on the new comparator or with the new ``sampler_bus`` bench, whose locked-corner
figures are in the README.

4 LA gain at 105 °C with low R
==============================

The first run missed the LA gain at both hot crossings with low R and C. The chain gave
14.3 dB at ss_hot_lowrc and 14.5 dB at ff_hot_lv against the 16 dB row, while ss_hot
with high R and C gave 20.6 dB. At 105 °C the input pair's gm is at its lowest, and with
low-R poly the 0.5 kOhm loads of stages 1 and 2 read 0.45 kOhm. Stage 1 fell from 9.0 dB
at ss_hot to 7.0 dB at ss_hot_lowrc, and stage 3 from 2.5 to 0.3 dB.

The loads of stages 1 and 2 were lengthened from 1 to 1.4 um, which makes them 0.6 kOhm
at tt. Stage 3 keeps its own load, since it sets the slicer level. The table compares the
figures that the change moves, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Figure (bench)
     - Corner
     - 0.5 kOhm
     - 0.6 kOhm
   * - LA gain, dB (la_ac)
     - ss_hot_lowrc
     - 14.3
     - 16.8
   * - LA gain, dB (la_ac)
     - ff_hot_lv
     - 14.5
     - 16.9
   * - LA gain, dB (la_ac)
     - locked corners
     - 19.7 to 25.7
     - 21.9 to 28.0
   * - LA bandwidth, GHz (la_ac)
     - ss_hot
     - 2.99
     - 2.88
   * - Loop unity gain, kHz (dcoc)
     - ss_cold
     - 126.6
     - 164.7
   * - Loop phase margin, degrees (dcoc)
     - ss_cold
     - 80.7
     - 77.9
   * - TIA bandwidth, GHz (tia_ac)
     - ss_hot
     - 1.55
     - 1.63
   * - TIA peaking, dB (tia_ac)
     - ss_cold
     - 1.21
     - 1.75
   * - Step overshoot from 3 kOhm, % (la_ac)
     - ss_cold
     - 9.4
     - 21.4

The higher stage 1 gain deepens its negative Miller capacitance, so the TIA sees less
load. Its bandwidth rises and its peaking grows at the cold corners, and stage 1's input
stays capacitive (16.3 fF at ss_cold). The offset loop's unity gain rises with the chain
gain and keeps 32 kHz below its 200 kHz row. A length of 1.3 um was also tried and gave
16.2 dB at ss_hot_lowrc, which leaves too little margin.

The lane was rerun with the new loads at the four locked corners, on revision a763290
with only the loads changed (``lane`` bench, schematic, both aggressors, 264 bits
compared). The table gives its errors, slicer-input eye and interpolator code.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Errors
     - Eye (mV)
     - Code
   * - tt
     - 0
     - 366
     - 34
   * - ss_hot
     - 0
     - 405
     - 30
   * - ss_cold
     - 68
     - 386
     - 52
   * - ff_cold
     - 0
     - 312
     - 7

The ss_cold errors, eye and code are those of the lane before the change, so that miss
is unrelated to the LA loads and stays pending. At the other three corners the code lies
31 or 32 codes, about one UI, from the one chosen before, so the two data samplers trade
places.

Stage 1 later took a 20 um pair with 0.73 kOhm loads, which cuts its input load on the
TIA's outputs (``doc/failures.rst`` 14.8). With it the chain gives 21.5 to 27.4 dB at the
locked corners and 16.3 dB at ss_hot_lowrc, its lowest crossing, in design runs of
``la_ac`` with ``signoff sim``. That is 0.3 dB over the row, about the margin that was
judged too small for the 1.3 um loads above. No mismatch or extracted LA run has been
made at that crossing.

5 Unit check on small figures
=============================

Sign-off takes a figure that lies far below its limit for one printed without its unit's
prefix, and refuses it. Four figures meet their rows by a wide margin and are refused in
this way. The calibration residual is 0.059 mV at ff_cold and 0.056 mV at ff_hot_lv
against 2 mV. The dark offset of the loop is 0.013 mV at ss_hot_lowrc against 5 mV. The
slicer's offset after trim is 0.125 mV in both samples at ff_hot_lv and at fs against
12 mV. The ff_cold case is a locked corner, and it was refused before the mend too
(0.042 mV). The benches print these figures in mV, which the bench key ``as_printed``
declares.

6 Drawn TIA at the crossings
============================

After the TIA's loop was rebuilt (``doc/failures.rst`` 14.8), ``tia_ac``, ``tia_noise``
and ``dcoc`` ran again at the six crossings with ``signoff sim corners/crossed.toml
BENCH --corner NAME -j 2`` on the extracted TIA, in design runs before the clean-clone CI
run. The table below gives the TIA's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transimpedance
     - Bandwidth
     - Loop gain
     - Input pole
     - Lag over pole
     - Peaking
     - Noise
   * - ss_cold_hv
     - 64.3 dBOhm
     - 3.07 GHz
     - 3.13
     - 1.78 GHz
     - 1.90
     - 3.50 dB
     - 0.96 uA
   * - ff_hot_lv
     - 65.6 dBOhm
     - 1.16 GHz
     - 2.08
     - 0.81 GHz
     - 6.17
     - 0.33 dB
     - 0.78 uA
   * - ss_hot_lowrc
     - 66.2 dBOhm
     - 1.10 GHz
     - 2.13
     - 0.74 GHz
     - 5.00
     - 0.33 dB
     - 0.70 uA
   * - ff_cold_highrc
     - 64.5 dBOhm
     - 3.16 GHz
     - 3.28
     - 1.73 GHz
     - 2.80
     - 2.01 dB
     - 0.97 uA
   * - sf
     - 64.7 dBOhm
     - 2.21 GHz
     - 2.54
     - 1.33 GHz
     - 3.01
     - 0.52 dB
     - 0.90 uA
   * - fs
     - 65.3 dBOhm
     - 1.97 GHz
     - 2.73
     - 1.16 GHz
     - 3.71
     - 0.48 dB
     - 0.85 uA

The transimpedance, the input noise and every row of the offset loop hold at the
crossings. The bandwidth misses the specification's 1.2 GHz at ss_hot_lowrc (1.10 GHz)
and ff_hot_lv (1.16 GHz). At both the loads are low poly, so the forward gain, the
feedback conductance and with them the input pole fall, and the MIM and wiring are low,
so the lag lies 5 to 6 times the pole and lifts nothing. The first drawn TIA, with its
common gate setting the input, held 1.28 GHz at ss_hot_lowrc. ``doc/failures.rst`` 14.9
gives the cause, and section 7 the TIA on the constant-gm bias that fixed it. ss_cold_hv peaks by 3.5 dB and settles in 818 ps, like
ss_cold. The loop-gain, pole, lag, peaking and settling rows miss at some crossings as
they do at the locked corners.

7 TIA on the constant-gm bias
=============================

After the TIA was moved onto its beta multiplier and redrawn with a 4.7 x 4.7 um Cf
(``doc/failures.rst`` 14.11 and 14.12), ``tia_ac``, ``tia_loop`` and ``gm_bias`` ran at
the six crossings with ``signoff sim corners/crossed.toml BENCH --corner NAMES -j 2`` on
the extracted TIA, in design runs of the commit that carries this section. The other
benches of ``make crossed`` do not hold the TIA and were not run again. The table below
gives the figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transimpedance
     - Bandwidth
     - Loop gain
     - Gain margin
     - Peaking
     - Settling
     - Bias current
   * - ss_cold_hv
     - 66.6 dBOhm
     - 1.65 GHz
     - 2.75
     - 13.4 dB
     - 0.73 dB
     - 549 ps
     - 34.6 uA
   * - ff_hot_lv
     - 63.5 dBOhm
     - 1.72 GHz
     - 2.32
     - 16.9 dB
     - 0.26 dB
     - 319 ps
     - 75.2 uA
   * - ss_hot_lowrc
     - 64.3 dBOhm
     - 1.64 GHz
     - 2.59
     - 15.8 dB
     - 0.26 dB
     - 539 ps
     - 80.2 uA
   * - ff_cold_highrc
     - 67.3 dBOhm
     - 1.30 GHz
     - 2.42
     - 15.2 dB
     - 0.76 dB
     - 470 ps
     - 32.9 uA
   * - sf
     - 65.0 dBOhm
     - 1.87 GHz
     - 2.56
     - 14.7 dB
     - 0.42 dB
     - 547 ps
     - 50.4 uA
   * - fs
     - 65.3 dBOhm
     - 1.71 GHz
     - 2.68
     - 14.8 dB
     - 0.48 dB
     - 550 ps
     - 50.9 uA

The bias starts from zero current at all six crossings, and gm times R lies within 0.98 to
1.15 there. With the bias following the poly, ss_hot_lowrc gives 1.64 GHz and ff_hot_lv
1.72 GHz, against 1.10 and 1.16 GHz on the fixed bias, and every crossing holds the plan's
1.3 GHz, ff_cold_highrc by 2 MHz (1.3016 GHz). The loop gain stays within 2.32 to 2.75 and
the gain margin 13.4 dB or more. The transimpedance follows the poly and misses the 65
dBOhm design target at ff_hot_lv (63.5 dBOhm), ss_hot_lowrc and sf, above the
specification's 63 dBOhm. The peaking of ss_cold_hv and ff_cold_highrc comes, as at
ss_cold, from the offset loop's rise between 1 and 10 MHz, the lower end of the sweep.
Below 1 MHz the rise is larger and is not covered.

``tia_noise`` and ``dcoc`` ran at the six crossings in the same way. The input-referred
noise lies within 0.63 to 0.89 uA rms, and every row of the offset loop holds, with its
unity gain within 49 to 153 kHz, 78.5 degrees of phase margin or more, and a correction
range of -30.1 to +134.6 uA worst.

An earlier drawn attempt with more Mf current (L of ``doc/failures.rst`` 14.12) gave 1.13
GHz at ss_hot_lowrc, where its common gate's conductance fell to half its ss_hot value, and
was not kept.

8 TIA mended for mismatch
=========================

The figures of sections 6 and 7 are those of the TIA before the mend of failure note
14.14 in ``doc/failures.rst``, which changed Mf, the feedback device, the replica and
xsink, and widened the offset loop. The mended TIA and the widened loop were run at the
four locked corners only, and not at the crossings. The same holds for the offset loop's
two-path error amplifier of failure note 5.8 and the converters' one-finger first
inverters of note 9.10, so the offset loop's figures of sections 3, 4, 6 and 7 are those
of its earlier error amplifier. ``dcoc`` alone ran again at the six crossings with the
two-path error amplifier (``signoff sim corners/crossed.toml dcoc``, design runs), and
every row of the offset loop holds there. The table below gives its loop figures.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Crossing
     - Unity gain, kHz
     - Phase margin, degrees
     - Start-up settling, us
     - Dark offset, mV
   * - ss_cold_hv
     - 136.0
     - 68.3
     - 18.4
     - 0.078
   * - ff_hot_lv
     - 22.5
     - 85.1
     - 35.0
     - 0.392
   * - ss_hot_lowrc
     - 19.8
     - 86.0
     - 42.6
     - 0.132
   * - ff_cold_highrc
     - 151.7
     - 68.6
     - 17.1
     - 0.048
   * - sf
     - 63.0
     - 80.0
     - 13.6
     - 0.118
   * - fs
     - 53.6
     - 80.4
     - 13.2
     - 0.105

The other benches were not rerun at the crossings.
