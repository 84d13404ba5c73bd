.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
Tabrec design failures
=====================

1 Scope
=======

Each note below records one failure met while the first lane was designed, its cause and
the fix taken. Figures come from schematic runs of the named bench at the named corner.

2 Input network and pad
=======================

2.1 ESD diode leak and stalled transients
-----------------------------------------

The first pad used the kit's plain ``pd2nw_05v5`` diode. Behind 1 kOhm it drew a current
proportional to the pad voltage, as a 142 kOhm resistor would (4.8 uA at 0.68 V), while an
ideal source showed none, and every lane transient took about 26 Newton iterations a time
point. The model's inner series resistance of a few picoohm is the cause. The pad now uses
the kit's ``_esd`` diode models, which set that resistance to zero and add 1.1 Ohm outside,
with areas resized so the pad still carries 150 fF at tt.

2.2 Diode perimeter ignored
---------------------------

The kit's diode subcircuits take ``perim``. A first probe passed ``pj``, which ngspice
dropped without a message, leaving a perimeter of 1 um. The pad now passes ``perim``.

2.3 Trace width at the loss limits
----------------------------------

A 75 um trace (209 fF) gave 9.02 dB at ss_hot, 0.08 dB from the upper limit of
channel_loss_1k, and a 65 um trace gave 8.13 dB at ff_cold. A 70 um trace centres the
spread (8.27 to 8.89 dB over the corners).

2.4 Pulse test cut off in frequency
-----------------------------------

A 100 GHz sweep with 20 ps edges left 3 % (through) and 10 % (far end) between the
transient and the inverse FFT of S21. Sweeping to 200 GHz with 40 ps edges brought them to
0.4 % and 3.2 %.

3 TIA
=====

3.1 Open-loop bias offset
-------------------------

A plain replica stack for the common-gate bias left 74 to 388 mV between the outputs,
because the common-source current follows the input level exponentially. A balance
amplifier now holds the common-gate bias where a quarter-scale replica is balanced.

3.2 Replica scaled by width
--------------------------

A replica scaled by width differed from the main stage by 10 to 20 mV at ss and ff,
because the kit's corner threshold shift depends on each device's total width. Both are
now built of identical units scaled by multiplier.

3.3 Feedback pair drains unmatched
----------------------------------

With one pair drain at vdd and the other at the zero node, the feedback current was out
by up to 2 times. A copy of Mf now holds both drains at one level.

3.4 Pole from a PMOS mirror in the loop
---------------------------------------

A PMOS mirror between the pair and the zero node added a pole and a 2.6 dB bump at
500 MHz. The pair now drives the zero node directly.

3.5 Pair in triode at ff_cold
-----------------------------

A low-threshold Mf put the zero node at 0.7 V, the pair lost its drain headroom and the
bandwidth fell to 1.2 GHz. A regular-threshold Mf raises the node to 0.82 to 0.92 V.

3.6 Common-gate bias node unbypassed
------------------------------------

Without a capacitor on the common-gate bias node the input coupled onto both gates and the
bandwidth was 0.69 GHz. A 1.9 pF MIM raised it to 1.09 GHz in that version.

3.7 Balance amplifier out of headroom at ss_cold
------------------------------------------------

The amplifier's output device went into triode near vdd and left -90 mV of offset. A
weak-inversion PMOS load and a low-threshold input pair leave -11 mV.

4 Limiting amplifier and calibration switch
===========================================

4.1 Stage gain too low
----------------------

A 10 um input pair sat in strong inversion (gm/ID near 7) and gave 4.5 dB a stage. A
30 um pair gives about 9 dB.

4.2 Stage 1 ringing
-------------------

A 3 um negative Miller capacitor on stage 1 left its input capacitance near zero at
ss_cold, with 48 % overshoot from a 3 kOhm source. Stage 1 uses 2.5 um (9.4 % overshoot).

4.3 Tail mirror mismatch
------------------------

Tail units of 5/0.5 um gave 2.3 % current sigma and 2.6 mV output common-mode sigma.
Units of 10/1 um give 1.4 % and 1.9 mV.

4.4 Calibration residual under mismatch
---------------------------------------

An 8 um calsw PMOS left up to 4.5 mV of stage 3's offset at the slicer over 25 samples.
At 16 um the worst is 2.2 mV.

4.5 Enable transient in the residual
------------------------------------

A measurement window from 3 ns took in the enable transient (0.94 mV at ss_cold). The
window starts at 5 ns.

4.6 Sweep expressions in the DC bench
-------------------------------------

``v-sweep`` inside ``let`` reads as a subtraction, and vectors of an earlier plot cannot
be named. The input-range check uses one nested DC sweep split by index.

5 Offset loop
=============

5.1 Residual offset from low integrator gain
--------------------------------------------

Without cascodes the integrator's output stage had a gain of 16 to 30 and left 12 to
37 mV. Cascoded output mirrors bring the error below 1 mV.

5.2 Systematic offset from unmatched mirror drains
--------------------------------------------------

The output mirror sat at 0.2 V against its 0.7 V diode, for -22 mV. Low-voltage cascodes
on every mirror branch match the drains.

5.3 Cascode headroom at ss_cold
-------------------------------

Cascode gates from the resistor ladder left 0.12 V across the PMOS mirrors and 4.2 mV of
error at 100 uA. The gates now come from diodes at 1/64 of the cascode density.

5.4 Input pair in triode at 1.85 V
----------------------------------

The loop's unity gain fell fourfold at a 1.85 V input at ss_cold. A higher-Vgs pair (W/L
1/3) with wider low-threshold loads holds it.

5.5 Soft clamp and clamp leakage
--------------------------------

A clamp at 1/10 of the replica's density let the amplifier wind to 1.65 V. The clamp now
runs at the replica's density, and the low clamp sits at 0.2 vdd to end a 1.4 mV dark
error at ss_hot.

5.6 Sense pole near crossover
-----------------------------

A 0.5 MHz sense pole gave 175 kHz and 68 degrees at ss_cold. Halving the sense resistor
and doubling the degeneration give 127 kHz and 81 degrees.

6 Sampler
=========

6.1 Hysteresis from the latch
-----------------------------

The NAND inputs loaded the output nodes by the stored state and gave about 8 mV of
hysteresis. The input transistors now sit at the bottom of each stack.

6.2 Trim on the inner nodes
---------------------------

Trim capacitance on the inner nodes was not monotonic and changed sign between corners. The
trim now loads the output nodes.

6.3 Weak trim drivers
---------------------

One minimum inverter a bit gave the 16-unit bit only 10 steps and left -6 mV. Each bit's
inverter now scales with its weight, and a dummy unit balances code 0.

6.4 Slow q fall and incomplete reset
------------------------------------

Two NAND delays gave 330 to 350 ps at ss_hot. Inverters that pull q and qb down directly
give 300 ps. The added trim load left the outputs part-charged until the output reset
transistors were widened to 3 um.

7 Demultiplexer and divider
===========================

7.1 Static flip-flop too slow to simulate
-----------------------------------------

A 22-transistor static flip-flop made a 48-flip-flop chain take 9.5 minutes. The
14-transistor dynamic C2MOS cell, clocked every cycle, replaced it.

7.2 Frame decoded with gates
----------------------------

Four gate delays after clock-to-q left 170 ps of setup to ck180 at tt. The frame is now
registered on ck0 (230 ps at ss_hot).

7.3 clk125 toggled from the divider's own output
------------------------------------------------

Its retiming flip-flop had 199 ps of hold. A synchronous toggle through a mux on ck0
replaced it.

7.4 Bench patterns too weak
---------------------------

Patterns with equal first and last bits let a swap of q0 and q3 pass. The patterns now
differ in every pair of bit positions in some stream.

8 Lane
======

8.1 Phase window on the clock grid
----------------------------------

The lane's clock-path run measured ck0 in a window that began on the bench clock's grid.
At ff_cold, code 41 put a ck0 edge on the window's boundary, two edges fell inside and the
bench stopped. The window now starts 1.75 ns into each code, a quarter period off the grid,
and takes the first edge after its start. A test puts every edge on the old boundary.

8.2 D0 stream wrong at ss_cold (open)
-------------------------------------

The CI run of the lane at ss_cold compared 264 bits with 68 errors, every one on the four
bit positions of the D0 stream, while the slicer eye was 386 mV open and the D180, E90
and E270 streams were right. The D0 word outputs changed once in the whole run. A 50-bit
rerun at ss_cold showed the D0 sampler, retime register and load frame toggling, and the
word register loading once in four cycles, yet the loaded words stayed wrong. The demux
bench, which drives ideal clocks with 40 ps edges, passes at ss_cold with 235 ps of margin,
so the lane's own clock edges and loads are the first suspect. The cause is not found
yet, and the row prbs_errors stands in ``signoff/pending``.
