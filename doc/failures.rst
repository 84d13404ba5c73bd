.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
Tabrec design failures
======================

1 Scope
=======

Each note below records one failure met while the lane was designed, its cause and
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
---------------------------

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

5.7 Top of the wider range at ss_hot
------------------------------------

The range of -30 to +133 uA came from a 170 uA sink and a 30 uA source. A 24 kOhm
steering resistor held the loop gain, with the steering reference at half the supply,
and left 7.28 mV at the slicer input at ss_hot with 100 uA and a +16 uA offset, against
5 mV. The integrator sat at 1.14 V there, where the output's PMOS cascode had 76 mV
across it and the high clamp leaked. Without the clamp the error was 3.9 mV. A
reference at 0.45 of the supply lowers the operating band by about 80 mV and leaves
2.49 mV. It also left the steering tails at 0.10 V at ss_cold, below their 0.11 V
saturation, and the unity gain rose to 186 kHz. A 22 pF integrator brings it to 169 kHz.

5.8 Error amplifier's own offset under mismatch
-----------------------------------------------

Over 25 mismatch samples at each corner the settled loop left a sigma of 51 to 65 mV at
the slicer input, which calibration cannot see (``front_offset``, design run). The error
amplifier's 400 kOhm degeneration set the integrator's rate and a linear range of about
1 V, so every current mismatch of its weak-inversion mirrors and tails reached the input
multiplied by about 1 V. A linear split gave 54 mV sigma at tt, most of it from the
output mirrors, loads and tails. For a given unity gain and start-up slew the linear
range cannot shrink, so the amplifier now has two paths. A fine path, a folded-cascode
pair in weak inversion with long fold sources and mirror of low gm, holds the settled
loop. A coarse path switches a fixed 1.25 uA each way only past about 70 mV, where the
fine path has saturated. The kit gives an instance with m fingers one mismatch draw, so
the multi-finger devices carry mult as well, which divides it by the root of the count.
The first fine path leaked through the coarse path's cascodes, which conducted backwards
when the integrator sat near either end, and left 14 and 27 mV at ss_hot with the bench's
+-52 uA offsets. Switches whose gates sit at a rail when off replaced them. The clamps'
replicas now run at a quarter of their former current, since the clamps' leakage over
the fine path's 0.7 to 1.4 uS reached several millivolts at the low end of the band.
The mirror's diode pole and the sense filter set the phase margin, 63.9 degrees at
ss_cold with the tail at 74 nA (``dcoc``, clean-clone CI run of commit 6f56cac). The
residual now lies within -3.33 and +3.79 mV with a sigma of 1.45 to 1.75 mV over 25
samples at each corner (``front_offset``, same run).

5.9 Nonphysical operating points from the steering resistor
-----------------------------------------------------------

With the new error amplifier, gmin stepping settled the dcoc bench at ss_hot and one
front_offset sample at ss_cold on operating points with the steering pair's nodes
far outside the rails, up to 109 V, and the loop at a clamp. The 2 kOhm/sq poly's voltage term makes its
resistance fall to zero near 40 V across a 6 um body, which admits such solutions. The
dcoc bench had also left out the photocurrent whose loop gain it could not measure and
reported the others. The steering resistor is now the linear 325 Ohm/sq poly of the same
resistance at tt, and every operating point of the dcoc bench and of 300 front_offset
ones is physical without a nodeset. In the clean-clone CI run of commit 0b26308 the
sense resistors' squared voltage term then overflowed in gmin stepping of ``tia_loop``
at tt, which voids the run, so they are in the linear poly too. A failed unity-gain measure now reports figures that
fail both loop rows.

5.10 Lane deck's operating point at ss_hot
------------------------------------------

With the current comparators and the converters' one-finger first inverters, the lane
deck at ss_hot failed gmin and source stepping, and ngspice fell back to its transient
operating point. The lane at ss_hot took 1,190 CPU s in a design run and 1,320 CPU s in
the clean-clone CI run of commit 0b26308, against 417 to 433 in the clean-clone runs
before. At DC the duty-cycle loops' .ic holds each first inverter at
its trip point, and the comparators' nodes swing rail to rail. A nodeset of the
comparators and the integrator still failed in the clean-clone run, and a short probe
with the earlier converters passed. The lane, mismatch and model decks now hold the
comparators with .ic at the quiet levels that a settled loop keeps, and start the
integrator with a nodeset. True gmin stepping then finishes at the four corners, and the
lane at ss_hot took 512 CPU s in a design run and 552 CPU s in the clean-clone CI run of
commit 6f56cac, with no error.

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

6.5 Complementary trim banks slow code 0
----------------------------------------

Code 0 switched no trim unit on and code -1 switched 63, so E90 decided 2.25 ps later at
trim -1 than at 0 at ss_cold. Bits 1 to 5 now move 2^(b-1) units from one output node to
the other, bit 0 switches one unit onto resetn, and one unit always on setn balances it at
code 0, so the load moves by at most one unit over the codes. Code 0 then carries about
13.5 % more load than before and resolved in 328 ps at ss_hot against 300 ps. The tail
grew from 2.6 to 4 um and the NMOS cross pair from 4.2 to 5 um, which gives 295 ps at
ss_hot (``strongarm_cm``, design run). The decision moved by 0.02 ps or less between codes
0 and -1 at the four corners in a scratch deck of two samplers on one clock, against
1.13 ps for the old banks in the same deck. The larger tail raised the kick through
330 Ohm from 62 to 74 mV to 77 to 90 mV, the current at tt from 164 to 185 uA, and the
hysteresis band at tt from 1.56 to 2.33 mV (scratch deck, code 0).

6.6 Kickback through 330 Ohm
----------------------------

Most of the kick is common mode. The tail falls through the pair's gate-source
capacitance and channel charge at the clock's rise, about 15 fC, and through 330 Ohm and
tens of femtofarads a charge that fast shows nearly whole. The attempts below were made in
scratch decks at tt with one sampler through 330 Ohm at vdd - 0.1 V, where the comparator
before the trim banks gave 50.8 mV, except the isolation stage, which was measured with
``strongarm_cm`` and ``sampler_bus`` at tt, ss_hot, ss_cold and ff_cold. None was kept.
The isolation stage is the one that meets both kick rows. It needs the trim moved in
front of the comparator's gain, for example as an offset current in the stage's loads,
so that the range no longer shrinks with the stage's gain, and that is not built.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Peak kick
     - Why it fell short
   * - NMOS dummies driven by the clock, 4, 6 and 9 um
     - 47, 56 and 65 mV
     - They release their charge 20 to 80 ps before the pair takes its own.
   * - Dummies behind an RC ladder from the clock
     - 13.7 to 19.1 mV at the four corners
     - 3.5 um2 of dummy gate a side, about 60 fF more on the clock.
   * - Dummies driven by a two-inverter chain
     - 44 to 47 mV
     - The chain misses the tail's first 30 ps.
   * - Replica input stage clocked in antiphase
     - 47 to 56 mV
     - 80 to 110 uA more.
   * - Drain isolation switches
     - 25 to 54 mV
     - The comparator stopped deciding, its outputs stalled near 0.8 V.
   * - Pair of 4.5 um at 0.15 um
     - 31.5 mV
     - Offset and gain lost.
   * - Dummy pair driven by followers
     - 9.8 to 12.3 mV at vdd - 0.1 V
     - 27 to 28 mV over the 1.55 to 1.85 V common-mode sweep, 4 wrong decisions at
       ss_cold, 237 to 266 uA and 24 fF of input capacitance.
   * - Devices that equalise the mid nodes and outputs in reset
     - no change
     - The kick at the complementary sampler's decision instant did not move.
   * - Isolation stage, an NMOS pair of 4 by 0.3 um with 3 kOhm poly loads and a
       9.3 kOhm tail in front of each comparator
     - 5.4 to 8.0 mV, and 0.015 to 0.043 mV differential on the bus at tt and ss_hot
     - The trim bank sits behind the stage, so its input-referred range falls by the
       stage's gain of 1.3 to 1.6, to +30.1 and -31.6 mV at ss_cold against 40 mV.
       The stage also adds 57 to 82 uA and 6.3 mV of offset sigma, and code 0 resolves
       in 297 ps at ss_hot.

6.7 Bus bench window too narrow
-------------------------------

The bus bench searched the aperture from -20 to +60 ps at its sources. The bus's RC
delays the pins by 22 to 23 ps, so a comparator whose centre lay below about +3 ps fell
outside the window, and the run stopped with "saw no early step". The search now runs
from -100 to +60 ps in seven rounds, and ``tests/test_sampler_bus.py`` checks it on a
100 fF bus. The differential kick at tt read 1.53 mV with the new window against 1.77 mV
with the old one, because the figure moves with the decision instant by about a
picosecond.

6.8 Reset after every parameter change
--------------------------------------

The first four-sampler bus bench took 6 to 8 minutes a corner, because every
``alterparam`` forces a reset and each idle sampler costs about 1.2 s of setup there. The
bench now changes DC control sources with ``alter``, which needs no reset, and takes about
2.5 minutes. Three ngspice control traps met on the way are each caught by the bench's
known-answer test. ``$var.vec`` reads as a variable named ``var.vec``, ``name_$var[k]``
indexes a list variable, and vectors made under one run's plot are gone in the next, so
the bench keeps them in the const plot.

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

8.2 D0 word register short of a rail at ss_cold
-----------------------------------------------

The CI run of the lane at ss_cold compared 264 bits with 68 errors, every one on the D0
stream, while the slicer eye was 386 mV open. Each stream took its load enable on its own
clock and loaded its word on the opposite phase, so the enable reached the word register
through half a cycle: ck0, the load flip-flop, four multiplexer selects and the C2MOS
master. The demux bench now drives the lane's clock path and loads and reads every
flip-flop's master and slave. On the old circuit at ss_cold and code 52, load crossed half
supply 147 ps after ck0 and next3 277 ps after it, reaching 90 % of the supply 396 ps after
it, while ck180 rose 491 ps after ck0. The master stood at 0.75 V at that edge and lost the
rising bit. 28 storage nodes, all in word registers, stood short of 10 % of a rail and 14
of 32 word bits were wrong, while the half-supply capture margin still read 203 ps. At
ss_hot 12 masters were short though every word compared. The old bench had missed it with
ideal 40 ps clock edges and no storage node read.

The load enable is now taken on the word register's own clock by the frame flip-flop, and
two inverters drive the multiplexers' select and its complement, so the selects settle a
whole cycle ahead of the load edge. The capture edges and the word framing are unchanged.
The demux bench gives 267 to 372 ps of margin and no storage node short at all four
corners (worst 3.3 % of the supply from a rail), and the words change 0.42 to 1.24 ns
after clk250 rises. The multiplexer takes its select complement from outside and the load
flip-flop is gone, so the four demultiplexers hold 72 fewer transistors. The lane bench at
ss_cold then compared 256 bits with no error.

8.3 Source-stepping operating point at ss_cold
----------------------------------------------

Source stepping alone (gminsteps=0) found the lane's operating point at tt in 24 s
against 42 s, but failed at ss_cold. ngspice then fell back to its transient operating
point, the deck ran over 1,300 CPU s and the divider gave 21 clk250 edges in a 128 ns
window where 32 were due. The lane keeps ngspice's default of gmin stepping followed by
source stepping.

8.4 Straight lines between time points read as eye loss
-------------------------------------------------------

With a 30 ps step limit the eye read 3 to 11 mV low through straight-line interpolation
between time points, although the solution itself had not moved. A 10 ps reference run
read 355.5 mV through a cubic spline at 20, 30 and 50 ps spacings and 353.9, 351.9 and
344.1 mV through straight lines. The lane reads its eye through a cubic spline.

8.5 Assumed sampler aperture
----------------------------

The first lane put D0's decision 20 ps after ck0 crosses half the supply. The decision
bench measures 35 to 37 ps at tt, 47 ps at ss_cold, 52 ps at ss_hot and 30 ps at ff_cold,
so the first lane's code choice sat up to 32 ps late. The lane takes D0's aperture at its
trained trim from the decision deck of its own model part.

8.6 Device bypass
-----------------

Device bypass cut an 80-bit deck from 245 to 211 CPU s but closed its eye (-17 mV, 25
errors in 56 bits). It is not used.

9 Interpolator and clock path
=============================

9.1 Wrap step measured in the start-up
--------------------------------------

The lane's clock-path run gave 22 to 46 ps at the wrap from code 63 to 0, and -10 ps from
0 to 1 at ss_cold. Code 0 was measured first, while cml2cmos's duty-cycle loop and its AC
coupling settled from the operating point, and ck0 moved 75 ps over the first 10 ns at
ss_cold. The pi bench holds its start code for 25.6 ns and steps the wrap three times,
twice from 63 to 0 and once from 0 to 63.

9.2 Mid-quadrant steps at ff_cold
---------------------------------

Steps of 25.5 ps at codes 6, 22, 38 and 54 at ff_cold sat at the same place in every
quadrant. The interpolator's output pole of 130 ps left the sum of two near-square
currents 250 ps apart with ramps that bend inside those 250 ps, fastest at ff_cold. The
output MIM grew from 10 to 15 um a side (a pole near 300 ps), and the step there fell to
21 ps.

9.3 Duty-cycle loop ringing
---------------------------

With the slower interpolator edges the cml2cmos duty-cycle loop rang with an 8 to 9 ns
period at ss_cold, and once the interpolator's swing fell to 0.2 V it oscillated (steps up
to 51 ps). Its error amplifier's tail fell from 7 to 1.8 uA, and ck0 then settles within
0.2 ps in 20 ns.

9.4 Bench window on an edge
---------------------------

The first pi bench read each code's first ck0 edge after a fixed point in the code, and
one code's edge always fell on that point (tt code 53 read 4 ps early). The window now
opens half a period before the edge that a first look finds.

9.5 Decision search probing late
--------------------------------

Input steps made by altering DC sources landed on the solver's next time point, up to
20 ps late, and two runs differing only there gave sampler offsets 2 to 3 ps apart. Each
input leg is now a 20 ps ramp whose start time and levels are DC lines set 300 ps ahead.

9.6 ck0 late by the divider's load
----------------------------------

With every code held 30 ns in scratch decks, ck0 reached its samplers 3.1 ps after the
other three phases at tt and 3.9 ps after them at ss_cold, at every code. ck0 clocked 15
flip-flop clock pins and the other phases 11, because the divider hangs on ck0. The lane
now gives ck90, ck180 and ck270 four idle flip-flops each, the decision bench and the demux,
pi and pi_boundary benches carry the same loads, and the settled spacing errors in the same
decks fell to 0.05 ps or less at ss_hot and ff_cold and under 0.8 ps at ss_cold.

9.7 Unsettled loops read as skew
--------------------------------

The decision bench held each code 2 ns, while the interpolator settles in about 4 ns,
cml2cmos's AC coupling in 7 to 10 ns and its duty-cycle loop in up to 30 ns at ss_cold. The
0 to 22 ps between the ck0 and ck180 paths and the interpolator's -4 to +13 ps of
quadrature error were transients after each code step, and the interpolator's settled
quadrature error was 0.00 ps in the 30 ns holds, as its symmetry predicts. The 64-code
sweep stays at 2 ns a code, and the sweep's worst skew code and worst duty-cycle code are
then held 60 and 34 ns with the loops closed. Each held code is read twice, 7 to 15 ns
apart, and a drift of more than 0.5 ps between the readings fails both figures. Rows
clock_skew and clock_duty take the held codes. The model's skew term still takes each
code's sweep errors with the held codes' settled ones in their place, so it budgets more
skew than the settled clocks have.

9.8 Unsettled duty-cycle loops at the lane's start
--------------------------------------------------

A scratch start with the bench clocks from 1 ns, as in the lane deck, left ck0 to ck180
37 ps from its spacing at 5.8 ns at ss_cold, from the AC coupling's 2 ns, and ck0's high
time swinging by about 5 ps until 20 ns while the loop's bias settled 13.6 mV from its
operating point. The decision bench now prints each cml2cmos loop's bias averaged over the
last nanosecond of its first held code, the model keeps both in the lane parameters, and
the lane deck starts both bias nodes there with ``.ic``.

9.9 Boundary deck shortened at two corners only
-----------------------------------------------

``pi_boundary`` was run with device bypass and a 25 ps step, which saved a quarter of its
CPU time and moved its intervals by under 1 ps at ss_cold and ss_hot, the two corners
compared in design runs. In the next clean-clone CI run the same deck lost 11 clock edges
at ff_cold (missing_edges 11, narrowest interval 159.7 ps against 448 to 470 ps at the
other corners), which fails row pi_boundary_missing. The deck is back at 20 ps without
bypass. A change of step or solver option is now compared at every corner of its bench
before it is kept.

9.10 Clock edges lost to the converter's mismatch
--------------------------------------------------

At ss_cold two of four mismatch samples lost 79 and 80 of 80 decisions with the
slicer-input eye open (``lane_mismatch``, design run). The coupled swing at each
cml2cmos first inverter is only 0.32 to 0.35 V, so its output sits where that
inverter's trip point puts it. The duty-cycle loop moves both trip points together
from the mean of both outputs and cannot see their difference. Eight minimum-width
fingers drawn as one instance gave each trip point a 29 mV sigma under the kit's
mismatch, and a difference past about 50 mV left one clock at a level. Runs with single
devices' mismatch removed named the first inverters' NMOS. Each first inverter is now
one finger of the same total width, with a 5 mV sigma, and a difference of 100 mV keeps
every edge. The loop's settled bias fell by 20 to 60 mV and ck0 comes 6 to 49 ps
earlier at a given code, and pi and pi_boundary hold their rows at every corner.

10 Model
========

10.1 Sampler kickback in the pulse runs
---------------------------------------

Clocked samplers kick back by their own decision (3 to 4 mV differential), and with a 4 uA
pulse the decisions flip only while the pulse passes, so the kickback would read as about
35 mV of false cursor at 40 uA. The model's front-end decks hold the samplers in reset.

10.2 Lag of the limiting sweep
------------------------------

A slow triangle sweep through the LA still lags the linear level by the chain's delay. The
sweep's linear level is computed from the measured pulse and both legs are averaged. The
curve's slope at its crossing against the pulse's gain (``curve_gain``) is 0.94 to 0.98 at
the four corners.

10.3 Plant loop time in floating point
--------------------------------------

Summing the plant's offset-loop time in floating point made railed fall one cycle late
(4 us read as 3.999999 us). The plant counts cycles.

10.4 Timing margin at ss_hot
----------------------------

The model bench gave 0.0966 UI at ss_hot against 0.1 UI, with the loop's proportional step
at 1/8 LSB a word. The bang-bang dither peaked at 27.2 ps (1.74 LSB) over 16,000 words at
each ppm sign, against the plan's 1.2 LSB. Three attempts were made on that run's
parameters. The model as built gave 0.0966 UI. A proportional step of 1/16 LSB gave 19.2 ps
of dither and about 0.113 UI. A latency of two words gave 25.6 ps and about 0.0997 UI. The
RTL's default proportional step is now 1/16 LSB (KP 4), and the logic bench's trainings at
both ppm signs and its quadrant cases still pass with it. The model bench then gave
0.110 UI at ss_hot, 0.148 at tt, 0.183 at ss_cold and 0.165 at ff_cold, with a dither of
0.040 to 0.046 UI.

10.5 Overflow in the direct operating-point attempt
---------------------------------------------------

Without Cf the model bench stopped at ss_hot. In both front-end decks, pulses and
sweep, ngspice's direct Newton attempt at the operating point drove aggressor 1's offset
loop so far that the kit's poly resistor ``xrsteer`` overflowed its squared voltage term
(``6.37223e+259, 2 out of range for ^``). Gmin stepping then found the point and the
transient ran, but the error line voids the run. Small changes to a deck move the
attempt's path. Short probe transients of the same two decks met no overflow at any of
the four corners with Cf, with a 7 x 7 um Cf, a steering resistor a third longer, half
the integrator capacitor or a sink of 15 units, nor without Cf at the other three corners.

A deck whose only failure lines lie between the start of an analysis and its initial
transient solution is now rerun with ``.option noopiter``. That skips the direct attempt
and keeps ngspice's gmin stepping, source stepping and transient operating point in
their order. In the ss_hot pulse deck the rerun's initial transient solution matched the
first run's at every node to the six printed digits. A second failure there brings a
last rerun with source stepping alone. Each rerun prints a note line in the bench's
output and keeps the failed deck and log as ``run.attemptN``. A failure anywhere else,
or in the last rerun, still fails the run. ngspice runs under ``stdbuf -oL``, so that
its messages land in order with the analysis lines.

A nodeset of the settled loops from a smaller deck was not taken, because it names the
loops' inner nets and adds a deck that can fail the same way. The direct attempt
succeeds on the design with Cf, whose model bench gave 0.1488 UI at ss_hot both before
and after the change, with every figure the same. Without Cf the bench gives the
timing margins in the table below (design runs of the ``model`` bench on the fault's
copy), and at ss_hot both decks rerun once.

.. list-table::
   :header-rows: 1

   * - Corner
     - Timing margin without Cf
     - Reruns
     - CPU s
   * - tt
     - 0.165 UI
     - none
     - 438
   * - ss_hot
     - 0.132 UI
     - pulses and sweep
     - 550
   * - ss_cold
     - 0.206 UI
     - none
     - 421
   * - ff_cold
     - 0.168 UI
     - none
     - 471


10.6 Figure lines read as ngspice errors
----------------------------------------

Once the decision bench printed ``error_e90_ps_00`` and the other per-code errors, the
model bench failed at tt with ``decision/run.sp failed: error_e90_ps_00 = -0.8``, because
``ngspice.failures`` took any line starting with "error" as an ngspice error. It now
takes "error" and "fatal" only as whole words, and ``tests/test_ngspice.py`` checks both
of ngspice's error forms and the figure names.

11 Logic
========

11.1 PRBS7 lock on zeros
------------------------

The first checker counted an all-zero word as clean, because zeros satisfy the PRBS7
recurrence, so an LA output stuck low locked the checker. A word must now hold a one to
count toward lock, and the bench's ``stuck_low`` case ends in loss of signal.

12 Slicer calibration under co-simulation
=========================================

12.1 Second transient loses Icarus
----------------------------------

ngspice starts Icarus once a process. A second transient, with or without reset, leaves
every d_cosim output at zero. The slicer bench runs one transient, stopped and resumed,
with its sources altered while it stands.

12.2 Missing co-simulation image hangs
--------------------------------------

A missing compiled image left ngspice waiting at no CPU. The deck checks before its
transient that the image is newer than both sources and that vvp loads it, and stops with
an error otherwise.

12.3 Hysteresis hidden by restarts
----------------------------------

The old deck restarted from the operating point for every trial. In one transient the
comparator repeats its last decision over an input band of 1.3 to 1.5 mV at trim code 0
(tt, switching at +0.39 mV after a 0 and -1.08 mV after a 1). No row moves, and a residual
can sit up to 0.75 mV from the band's centre. The sampler has no hysteresis figure yet.

12.4 Co-simulation path lowercased
----------------------------------

A clean clone under a folder whose name holds capital letters (made by ``mktemp -d``)
failed rows slicer_offset and slicer_saturation in every sample. ngspice lowercases the
deck's control lines, so the check of ``$ROOT/build/cosim/slicer_cal_bench.vvp`` looked
for a path that does not exist. Earlier clean clones lay under lowercase folders and
passed.

The check now starts from the link to the image that signoff leaves in each run folder,
follows it with ``readlink``, and runs its tests from the project's root, which it reaches
as the image's folder two levels up. No path is spelled in the control lines. A run of the
slicer bench at tt in a clone under ``/tmp/MixCase/Tabrec`` printed its figures. The same
clone with the RTL touched after the image stopped with the deck's error, and with the image
removed signoff stopped on the missing file.

13 Limiting amplifier at crossed corners
========================================

13.1 Gain at 105 C with low-resistance poly
-------------------------------------------

The crossed-corner runs gave 14.3 dB (ss transistors, low R and C, 105 C) and 14.5 dB (ff,
1.71 V, 105 C) against 16 dB. The low-threshold pairs have their least gm at 105 C, the
loads were 12 % under tt with low R, and stage 3 fell to 0.3 dB. No locked corner crosses
hot with low resistance. The stage 1 and 2 loads grew from 1 to 1.4 um long (0.6 kOhm at
tt), and the gain is 16.8 and 16.9 dB there. Row la_gain_hot holds the gain at 105 C and
1.71 V on every locked corner's process.

14 TIA zero and the drawn TIA
=============================

The figures in this section come from design runs of ``tia_ac`` and of the ``model``
bench at ss_hot, made in scratch copies of the tree while the TIA was redesigned. They
name whether the TIA was the schematic or the extracted layout. Every other block was a
schematic with estimated wire loads.

14.1 Zero set by parasitics
---------------------------

The first TIA had an input of 164 to 240 Ohm and a 2 fF Cf on a node of about 10 fF.
Its input pole sat near 2 GHz and its zero near 4.5 GHz, so deleting Cf moved the
bandwidth by 0.2 %. The redesign raised the input resistance to 223 to 295 Ohm and grew
Cf and the current of Mf until the zero sat on the input pole.

14.2 Bias stand-ins hid 15 % of bandwidth
-----------------------------------------

With the first TIA the old ``tia_ac`` gave 1.63 GHz at ss_hot with ideal 50 uA sources
and an ideal offset sink. The same circuit fed by the bias block and sunk by the offset
loop at its operating point gave 1.38 GHz. Both benches now instantiate the whole front
end, so the bias mirrors, the offset loop and the samplers load the TIA as in the lane.

14.3 Output lag does the zero's work
------------------------------------

On the schematic the zero lifted the bandwidth at ss_hot from 1.19 to 1.30 GHz, and the
model's timing margin from 0.070 to 0.111 UI, with the input at 387 Ohm. The first
drawn TIA added 31 fF to the input, 22 to 36 fF to the zero node and about 20 fF to
each output. Its own lag then turned the feedback into an inductor without Cf, and Cf
moved the bandwidth by 1 % (1.28 against 1.27 GHz) while the margin fell to 0.085 UI.
Placing the devices of ``in`` and ``feedback`` side by side cut their wiring to 21 and
26 fF.

14.4 Three attempts at the architecture's input levels
------------------------------------------------------

The architecture asks for an input of 400 to 800 Ohm with its pole at 0.45 to 0.9 GHz,
Cf at least three quarters of its node, and less than 1.2 GHz at ss_hot without Cf. The
attempts below were run on the drawn TIA at ss_hot.

1. Input at 346 Ohm (pole 1.06 GHz), 6 x 6 um Cf. The bandwidth was 1.28 GHz with Cf
   and 1.27 GHz without, and the timing margin 0.085 UI, under its row.
2. Cf of 8 x 8 um with Mf and its sources doubled, so that Cf would be three quarters
   of the node. The feedback current pushed the replica's balance amplifier to the
   supply, the output offset reached -109 mV at ss_cold and -8.6 mV at ss_hot, and the
   model found no open eye.
3. Feedback transistor of 16 units with a 6 x 6 um Cf and a 5 um common gate. The
   extracted TIA held its offset at ss_hot but gave -125 mV at ss_cold for the same
   reason, and 0.99 GHz there.

The sweep of the input resistance on the drawn TIA gave the margins in the table below,
from the model bench at ss_hot with and without Cf.

.. list-table::
   :header-rows: 1

   * - Input at ss_hot
     - Bandwidth with Cf
     - Bandwidth without Cf
     - Margin with Cf
     - Margin without Cf
   * - 346 Ohm
     - 1.35 GHz
     - 1.29 GHz
     - 0.103 UI
     - 0.091 UI
   * - 330 Ohm
     - 1.39 GHz
     - 1.34 GHz
     - 0.120 UI
     - 0.099 UI
   * - 312 Ohm
     - 1.43 GHz
     - 1.39 GHz
     - 0.130 UI
     - 0.109 UI
   * - 296 Ohm
     - 1.47 GHz
     - 1.45 GHz
     - 0.134 UI
     - 0.127 UI

An input of 400 Ohm or more holds the bandwidth without Cf under 1.2 GHz, but then the
margin with Cf is under the row's 0.1 UI. The input levels, the 1.2 GHz bandwidth without
Cf and the three-quarter share of Cf are not met.

After the offset loop's dark start was mended (note 14.6), three points of the feedback
pair's width gave the figures in the table below, on the drawn TIA at ss_hot and at the
crossed corner ss_hot_lowrc (ss devices at 105 C with low R and C).

.. list-table::
   :header-rows: 1

   * - Pair width
     - Input at ss_hot
     - Margin with Cf
     - Margin without Cf
     - Bandwidth at ss_hot_lowrc
   * - 0.8 um
     - 295 Ohm
     - 0.143 UI
     - 0.128 UI
     - 1.28 GHz
   * - 0.6 um
     - 305 Ohm
     - 0.119 UI
     - 0.108 UI
     - 1.22 GHz
   * - 0.5 um
     - 313 Ohm
     - 0.117 UI
     - 0.092 UI
     - 1.18 GHz

The 0.5 um pair was chosen first, for the highest input and the zero that does the most
work, and a CI run passed with it at the four locked corners. The crossed corners then
gave 1.18 GHz at ss_hot_lowrc, under the 1.2 GHz row. The TIA now uses the 0.8 um pair,
which holds 1.28 GHz there and the widest timing margin. With gm(Mf) of 0.65 mS at
ss_hot and the extracted zero at 1.27 GHz, the zero node holds about 82 fF, of which Cf
is 53 fF (0.65).

14.5 Balance amplifier at the supply
------------------------------------

A 5 um common gate carrying 0.2 mA needs 0.93 V of gate drive at ss_cold with its body
effect, and the replica loop's output reached 1.708 V on a 1.71 V supply. The offset
loop then carried the replica's imbalance. Wider common-gate and common-source devices
lower the input and the gate drive, and leave cascode_bias at 1.61 V there.

14.6 Dark start at ss_cold
--------------------------

The first CI run on the drawn TIA failed every ``dcoc`` row at ss_cold. With a 12 um
common gate and a 20 um common source, cascode_bias sat 40 mV below the 1.71 V supply,
the replica's outputs stood 54 mV apart, and in the dark the offset loop had to source
about 25 uA against its 10 uA. The slicer input stayed at -221 mV with railed high, and
the loop-gain sweep at 0 A found no unity crossing. A 16 um common gate, a 32 um common
source and a balance amplifier of 16 um by 2 um pairs and 32 um by 4 um mirrors leave
cascode_bias 0.1 V below the supply, and the dark correction is -4.5 to +3.7 uA over
the four corners (design runs of the ``dcoc`` deck's operating point).

14.7 Cf-zero fault and the timing margin
----------------------------------------

The fault ``tia_zero`` deletes Cf from the netlist and from the drawn rows. With the
0.5 um pair it lowered the model's timing margin at ss_hot from 0.117 to 0.086 UI, and a
CI run caught it there. With the 0.8 um pair, design runs without Cf gave 0.128 UI
against 0.143 UI with it, so the margin row cannot refuse the fault. In the fault's own
copy the model bench stopped at ss_hot on an ngspice overflow in the direct attempt at
the operating point (note 10.5). With those decks rerun, the fault's copy gives 0.132 UI
at ss_hot and 0.165 to 0.206 UI at the other corners. The same patch moves the zero to
1.5 to 2.3 times the input pole at every corner, and the fault ``tia_zero_placement``
catches it on row tia_zero_placement. ``tia_zero`` stays listed as not caught.


14.8 A loop that sets the input
-------------------------------

The first drawn TIA had a loop gain near 0.7, measured with the zero node held at AC
ground, so its common gate set the input and Cf moved the bandwidth by 0.3 %. The loop
was rebuilt so that the feedback sets the input. A PMOS copy of the zero node's source
now returns the feedback device's current to the input, so the common gate carries only
about 45 uA and 0.56 mS, a third of the feedback conductance at ss_hot. The pair's tail
went from 50 to 150 uA and Mf from 95 to 220 uA. The attempts below were run with
``tia_ac`` and the model bench on the extracted TIA at ss_hot unless named otherwise.

1. A 150 uA pair, 0.96 kOhm loads and a 4.5 x 4.5 um Cf gave a loop gain of 3.7, an
   input pole of 0.84 GHz and the lag at 2.2 times it. The outputs' pole was 2.5 GHz,
   so the loop peaked by 1.5 dB and overshot 17 %, and by 3.7 dB at ss_cold. An earlier
   drawing of the same circuit, with 1.36 GHz of bandwidth, left a timing margin of
   0.074 UI.
2. Loads cut to 0.73 kOhm with a 200 uA pair and a 3 x 3 um Cf gave a loop gain of 2.3,
   a pole of 1.15 GHz, 1.83 GHz of bandwidth and a margin of 0.186 UI. The
   transimpedance fell to 62.3 dBOhm at ss_cold and 61.0 dBOhm at ff_cold, under the
   63 dBOhm row, since a strong loop's transimpedance is near the inverse of the pair's
   conductance, and that rises at cold and fast corners.
3. The common gate's current set as a difference of NMOS copies, 0.96 kOhm loads and the
   150 uA pair held the transimpedance at 62.7 dBOhm at ff_cold, still under its row,
   and left 1.49 GHz and a margin of 0.129 UI.

In each attempt the outputs' pole, 2.3 to 2.8 GHz drawn against the plan's 4 GHz, set
the peaking. Each output carried about 86 fF single-ended, of which the first LA stage's
30 um pair was the largest share and the drawn wiring 15 to 19 fF. The fix was on the
load. Stage 1 of the LA now has a 20 um pair with 0.73 kOhm loads, which cuts its input
load from 23 to 6 fF and holds the chain's gain at 105 C with low R (16.5 dB). The
outputs got their own tracks beside their rows, and the PMOS sources fewer, wider
fingers, which cut the wiring on outp from 27 to 19 fF. With the 150 uA pair and 45 uA in
the common gate the design gives the figures of the README at 63.9 dBOhm or more.

14.9 Loop gain over temperature
-------------------------------

The pole of a strong loop moves with the pair's and the common source's conductance,
which rise by about a third from ss_hot to ss_cold, while the lag moves with Mf alone.
The loop gain is 2.7 at ss_hot and 3.1 at ss_cold, the pole 0.91 and 1.62 GHz, and the
lag 3.2 and 2.1 times the pole. At ss_cold the TIA peaks by 2.6 dB and overshoots 26 %,
with 2.9 GHz of bandwidth, and the model's margin there is 0.179 UI against 0.212 UI
with the first drawn TIA. At ff_cold, with low R and a small MIM, the lag lies
4.5 times the pole, so no Cf places it within 1.6 to 3 times the pole at all four
corners. The feedback conductance also scales with the poly loads, so at 105 C with low R and C
the pole falls to 0.74 GHz and the bandwidth to 1.10 GHz (ss_hot_lowrc) and 1.16 GHz
(ff_hot_lv), under the specification's 1.2 GHz, where the first drawn TIA held 1.28 GHz
(``doc/crossed_corners.rst`` 6). The common source and the pair biased at constant
transconductance, from currents set by a resistor of the loads' poly, would hold the
forward gain, the loop gain and the pole's place over temperature and process. That bias
is not built, and rows tia_zero_placement, tia_peaking and tia_output_pole and the
crossed bandwidth stand in ``signoff/pending``.

14.10 Cf fault on the new loop
------------------------------

On the drawn TIA the zero node carries about 28 fF of wiring besides Mf, the feedback
device's gate and the sources' drains, about 49 fF in all at ss_hot by gm(Mf) over the
lag, of which Cf is 21 fF. A larger Cf pulls the lag toward the pole and lowers the
margin (3.5 x 3.5 um gave 0.145 UI against 0.149 UI in the same pair of runs). Without
Cf the lag moves out and the margin at ss_hot falls from 0.159 to 0.145 UI, so the
model's row does not refuse fault ``tia_zero``. That fault stays listed as not caught, and fault
``la_miller``, LA neutralising capacitors wired to the opposite phase, is caught on
the same row instead.


14.11 Constant-gm bias and a Cf zero that carries a fifth
----------------------------------------------------------

The zero node's lag lay 3.2 times above the input pole at ss_hot, so Cf moved the
bandwidth by 2 %, and the fixed 50 uA bias let gm times the poly load move by 1.32 over
the corners, which took the loop's crossover up at cold and the feedback conductance down
with low-resistance poly. The TIA's ib and izero now come from ``spice/gm_bias.spice``, a
beta multiplier on a 7.2 um high-resistance poly resistor of the loads' width, and the
forward loop was weakened so that a larger Cf sets the lag. The variants below were run
with ``tia_ac`` on the schematic TIA at ss_hot, every one on the constant-gm bias except
the first line. The column without Cf is the same netlist with xcf deleted.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 10 10 10 12

   * - Variant
     - Change
     - Zt (dBOhm)
     - bw (GHz)
     - bw without Cf
     - Loop gain
     - Settling (ps)
   * - v0
     - The TIA before, on the constant-gm bias
     - 66.83
     - 2.037
     - 1.846
     - 2.83
     - 302
   * - v1
     - Mf and its match m=12, feedback device m=8 (2:3), input source m=8, sink w=1.1 m=4,
       Cf 8 x 8 um
     - 69.04
     - 1.357
     - 0.963
     - 2.13
     - 902
   * - v2
     - v1 with Cf 6.5 um
     - 69.04
     - 1.355
     -
     - 2.13
     - 745
   * - v3
     - v2 with the feedback device and input source m=9 (3:4)
     - 68.03
     - 1.636
     - 1.223
     - 2.13
     - 721
   * - v4
     - v3 with the sink w=1.2
     - 67.65
     - 1.764
     - 1.398
     - 1.87
     - 688
   * - v5, v6
     - v3 with the sink w=0.9 and w=0.8
     - 69.06, 69.79
     - 1.334, 1.157
     - 0.917, 0.774
     - 3.31, 5.11
     - 784, 809
   * - v7, v9, v8
     - v3 with the sink w=1.0, Cf 6.5, 6 and 5.5 um
     - 68.49
     - 1.492, 1.488, 1.475
     - 1.064
     - 2.56
     - 751, 684, 380
   * - v10
     - v8 with Cf 5 um
     - 68.49
     - 1.449
     -
     - 2.56
     - 415
   * - v11
     - 2:3 mirror with whole replica copies, sink w=0.9
     - 70.36
     - 0.975
     - 0.716
     - 3.85
     - 639
   * - v12
     - 3:4 mirror on Mf m=16 with whole replica copies, sink w=1.0, Cf 5.5 um
     - 68.94
     - 1.284
     - 0.922
     - 3.54
     - 494
   * - v13, v14
     - v12 with the sink w=1.1, Cf 5.5 and 6 um
     - 68.35
     - 1.492, 1.513
     - 1.077
     - 2.67
     - 390, 533
   * - v15
     - v13 with 0.83 kOhm loads (l=2.4), a 200 uA tail and the sink w=1.3
     - 66.46
     - 1.684
     - 1.199
     - 2.54
     - 337
   * - v16
     - v15 with the sink w=1.25
     - 66.70
     - 1.580
     - 1.114
     - 2.81
     - 364
   * - v17
     - v16 with loads l=2.7 and the sink w=1.2
     - 67.10
     - 1.688
     - 1.188
     - 3.40
     - 472

v8 put 1.475 and 1.064 GHz at ss_hot, but its replica feedback device was not a whole copy
of the unit, and the offset loop railed at ss_cold with 53 mV of error at full light and
+16 uA. v13 met every TIA figure at ss_hot on the schematic, but it raised the
transimpedance by 2.5 dB at ss_cold, and the offset loop's unity gain, which follows it,
reached 221 kHz there against the row's 200 kHz. v16 with 0.83 kOhm loads keeps the
offset loop at 180 kHz and 75.7 degrees at ss_cold, and every dcoc row is met there
(dcoc at ss_cold, extracted TIA).

Drawn with Cf at 5.5 um, v16 took 745 ps to settle at ss_hot, so Cf went to 4.5 um. On the
drawing the zero node carries about 28 fF of wiring and the outputs 15 to 19 fF each, and
this wiring adds its own lag to the loop. A schematic copy with 28 fF on the zero node and
15 fF on each output gave 1.374 GHz without Cf at ss_hot, against 1.114 GHz without the
wiring. The extracted TIA gives 1.441 GHz with Cf and 1.237 GHz without at ss_hot, so Cf
carries 14 % of the bandwidth there against the fifth aimed at, and 1.423 and 1.159 GHz at
ss_cold, where the specification's 1.2 GHz refuses the copy without Cf.

14.12 Wiring's lag on the drawn zero node
-----------------------------------------

The drawn zero node carried the PMOS sources' drains in many narrow fingers, so its
wiring and junctions set a lag of 6.59 GHz without Cf at ss_hot, which lifted the Cf-less
response by itself. In attempts E to L more current in Mf and fewer, wider fingers on the
node moved that lag to 10.3 GHz, and a 6 x 6 um Cf then carried about a quarter of the
bandwidth, but those attempts moved the TIA's input offset past the offset loop's range.
The attempts below were run on the extracted TIA at ss_hot with ``tia_ac``, ``tia_loop``
and the model bench, the column without Cf on a copy with ``tests/faults/tia_zero.patch``
applied and redrawn.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 8 10 10 10

   * - Attempt
     - Zt (dBOhm)
     - bw (GHz)
     - bw without Cf
     - Loop gain
     - Settling (ps)
     - Gain margin (dB)
     - margin_ui
   * - v16, Cf 4.5 um
     - 66.68
     - 1.441
     - 1.237
     - 2.79
     - 634
     - 14.13
     - 0.128
   * - A, sources m=20, Cf 6 um
     - 68.61
     - 0.902
     -
     - 7.01
     - 640
     - 15.2
     -
   * - A3, A with the sink w=1.5
     - 66.88
     - 1.332
     - 1.075
     - 2.53
     - 637
     - 14.86
     -
   * - A4, A with the sink w=1.45, Cf 6.5 um
     - 67.15
     - 1.271
     - 0.997
     - 2.84
     - 732
     - 14.98
     -
   * - C2, sources m=16, Cf 5.5 um
     - 66.70
     - 1.406
     - 1.165
     - 2.60
     - 670
     - 14.50
     -
   * - D, wide zero-node fingers only
     - 66.55
     - 1.484
     - 1.234
     - 3.07
     - 672
     - 13.74
     -
   * - E, D with A's current, Cf 6.5 um
     - 66.64
     - 1.423
     - 1.102
     - 2.81
     - 732
     -
     -
   * - E2, E with the sink w=1.55, Cf 6.25 um
     - 66.39
     - 1.491
     - 1.185
     - 2.53
     - 696
     - 14.24
     - 0.137
   * - E3, E2 with Cf 6 um
     - 66.39
     - 1.486
     - 1.185
     - 2.53
     - 678
     - 14.21
     - 0.142
   * - F, wide Mf only, Cf 5.5 um
     - 66.32
     - 1.560
     - 1.320
     - 2.74
     - 746
     - 13.84
     -
   * - G2, E3 with sources w=8 m=5
     - 66.33
     - 1.505
     - 1.202
     - 2.55
     - 677
     - 14.12
     -
   * - H, E3 with the sink w=1.52
     - 66.53
     - 1.441
     - 1.135
     - 2.69
     - 679
     - 14.24
     - 0.130
   * - L, H with the replica on whole units
     - 66.46
     - 1.463
     - 1.159
     - 2.61
     - 679
     - 14.22
     - 0.134

Attempt I, between H and L, put the replica's feedback device on 0.63 um units beside a
0.84 um Mf, which left an input offset, and the offset loop railed in the dark at ss_cold
with the -16 uA test offset (27.5 mV against 5 mV, dcoc at ss_cold). L keeps the replica
on whole 0.42 um units at exactly three to four and meets every dcoc row at ss_cold, but
at ss_hot the loop railed in the dark with the -16 uA offset (15.7 mV against 5 mV) and at
ff_cold it railed at full light with +16 uA, so the TIA's own input offset took the offset
loop's range at the two corners where v16 meets every dcoc row. Attempt M put every PMOS
source of L and of its replica on 2.5 um units, at 16, 16 and 12 and at 4, 4 and 3, and
the offset grew (44.4 mV in the dark at ss_hot, railed at ss_hot and ss_cold), with 1.366
GHz at ss_hot. The offset of L was not traced, so v16 with Cf at 4.5 um stays, the design
that keeps every row met before. Its Cf-less copy keeps 1.237 GHz at ss_hot and gives
1.159 GHz at ss_cold, where the specification's 1.2 GHz refuses it. This family gives a
ratio of about 1.26 between the bandwidths with and without Cf, and no attempt reached 1.45
and 1.15 GHz at once. The timing margin follows the bandwidth with Cf and falls as the
overshoot rises, so it stays under the 0.146 UI of the TIA before (1.65 GHz). Rows
tia_bandwidth_target and the targets of 1.15 GHz without Cf and 0.146 UI stand in
``signoff/pending`` with these attempts.

With Cf at 4.5 um the zero's placement read 3.055 at ff_cold against its row's 3, so Cf
went to 4.7 um, which gives 1.74 to 2.91 over the four corners, 1.445 GHz and 675 ps of
settling at ss_hot and a timing margin of 0.129 UI there (``tia_loop``, ``tia_ac`` and the
model bench on the drawn TIA, clean-clone CI run of commit 3d0602c).

14.13 Lane operating point held by the bias's zero state
--------------------------------------------------------

With the TIA on its beta multiplier the lane deck at ss_hot failed dynamic and true gmin
stepping and source stepping, and ngspice fell back to its transient operating point,
which had run 11.5 CPU minutes when it was stopped (lane at ss_hot, design run). A beta
multiplier has a second solution at zero current, and the steps that failed were not
traced further. A nodeset of the bias's four inner nodes at the corner's own levels let
dynamic gmin stepping finish in seconds, while levels 30 mV off failed as before. The lane, edge_votes and the
model's front decks now read those levels from an operating point of the bias alone at the
corner, and the model bench's figures at ss_hot were unchanged by it
(``doc/run_time.rst`` 3.6).

14.14 TIA balance lost to the kit's mismatch
-------------------------------------------

Runs of the TIA with the kit's mismatch models found the input current that zeroes its
differential output spread with a sigma of 48 to 66 uA over the four corners, against
the offset loop's -30 to +133 uA, and in 10 of 25 samples at tt cascode_bias fell from
1.38 V to 0.79 to 0.92 V. There the replica's input took more current from its source
than its sink and feedback device could carry, its common gate turned off, and the
balance amplifier starved the stage. The design had assumed 4 uA of sigma.

A linear split named the devices. An operating point with a 0 V source in series with
every gate, ``.sens`` of the differential output, and each device's threshold sigma
from the kit's mismatch formula for one finger, averaged over its fingers, gave 54 uA
at tt. The replica's single-finger feedback device and Mf gave 37 and 29 uA, since each
error of the quarter-scale replica reaches the stage four times over. The stage's own
feedback device and Mf gave 19 and 15 uA, because the kit multiplies the threshold
mismatch of a 0.42 x 0.15 um finger about four times.

The replica's mirrors, pair and sources now sit on long devices of the stage's aspect,
which the balance needs only at DC. Mf, its match and the feedback device sit on 1.68 x
0.18 um fingers, where the mismatch is least for the gate area that the zero node can
carry, and the longer finger holds the loop gain at ss_hot (2.42 on 0.15 um). The wide
fingers mirror closer to 3:4, which raised the common gate's current from 35 to 49 uA at
ss_hot and kept the copy without Cf at 1.41 GHz at ss_cold, so xsink fell from 1.25 to
1.17 um. The split gives 12.5 to 13.7 uA over the four corners. Its floor is the
feedback device's gm times the mismatch between it and Mf, so the offset loop was
widened to about -69 to +196 uA with a 280 uA sink, a 70 uA source and a 34 pF
integrator, and its bench offsets are +-52 uA, 4 sigma of the split. An 80 uA source let the model
deck's operating point at tt settle with the loop at its bottom clamp and the TIA input
at 0.39 V, and 70 uA did not.

Over 25 mismatch samples at each corner (``signoff/mismatch.toml``, design run) the
TIA's offset has a sigma of 8.1 to 11.4 uA and lies within -36 and +18 uA, cascode_bias
stays between 1.26 and 1.54 V, and the loop is quiet in every sample at 0, 20 and 100 uA.
The front end carries PRBS7 without error in the 8 samples at tt and the 4 at ss_hot and
ff_cold. Two things remained, and neither was in the TIA: the offset loop's own offset
(note 5.8) and lost clock edges at ss_cold (note 9.10).

15 Logic timing and sequencing
==============================

15.1 CDR update in one word cycle
---------------------------------

The first cdr_filter took the phase detector's counts, the vote, the frequency's sum and
limit, the phase's sum, the proportional step and pi_decode in one clk125 cycle. Yosys and
OpenSTA on an unplaced netlist at ss_100C_1v60 with a 5 % late derate and ideal clocks gave
-14.5 ns of setup slack on the interpolator's line flops. The vote is now a flip-flop in
bbpd, the phase adds the registered frequency and the proportional step in one three-input
sum, and pi_decode decodes the code and both neighbours in parallel with the sum. The same
check then gave +0.22 ns on the line flops and +1.0 to +1.3 ns on the filter and the vote
with the module hierarchy kept, and -1.7 ns on the filter when flattened, where ABC slowed
every path towards the design's worst. The routed logic closes it (note 15.6). The latency
from sample to code rose from 3 to 4 words.
The model's CDR follows the new pipeline, and its dither at ss_hot is 0.0353 UI at 1e-4 a
word, against 0.0412 UI as the worst word of the old pipeline on the same parameters
(design runs of the ``model`` bench at ss_hot).

15.2 Half-cycle load enable in deser
------------------------------------

deser compared the falling-edge sample of the clk125 toggle with its last value and fed
the result to the load enable of 32 flip-flops on the next rising clk250 edge, which left
2 ns and gave -0.91 ns in the same check. The enable is now a flip-flop on the rising edge,
set one cycle ahead from the toggle's two earlier samples, and the 32 flip-flops have a
whole clk250 cycle.

15.3 READY with the offset loop railed
--------------------------------------

With light arriving 60 us after a dark start, the sequencer reached READY while the
offset loop was still slewing with railed high, and the first errors followed, because it
read railed only in its offset settle. CHECK now needs railed low for four words, and
railed held for 256 words in READY returns the lane to the offset settle with the sticky
bit offset_railed. With the old sequencer and the plant's new offset range the late_light
case reports READY once with railed high and 294 words of railed in READY.

15.4 Logic bench blind to its error counter
-------------------------------------------

Every case of the first logic bench expected 0 errors after lock, and every calibration
search finished, so a copy whose PRBS error counter never counted and a copy whose
calibration time-out was tied low each passed all 22 cases. Cases error_count and
cal_timeout now count injected errors to saturation and hold a search open, and both
copies are planted faults on row logic_failures.

15.5 Calibration search and error count in one word cycle
---------------------------------------------------------

The first routed run of the retimed logic still missed setup at the slow corner. The
sequencer's comparator index selected the calibration bits through a 4-way multiplexer,
and slicer_cal counted their ones, added them to the window's sum, compared the sum with
half the decisions and chose the next trial in the same clk125 cycle (-1.33 ns with the
flow's final settings, -5.3 to -6.1 ns before them). The PRBS checker's 16-bit error count,
its 17-bit sum and the saturation sat in one cycle too (-3.71 ns). slicer_cal now registers
the selected bits and their count of ones, counts the window down from half the decisions
and judges the last word against what is left, so no compare follows the sum. Each trial
waits two words more inside the module, so it counts the same decisions, and an Icarus
comparison with the old module over 400 searches gave the same trims and fail flags. The
checker registers each half word's error count, so the count lands one word later. The
sequencer's calibration limit is registered from the window. Training reaches READY 48
words later than before.

15.6 Ripple adders and unbalanced clock trees in the flow
---------------------------------------------------------

With the kit's full-adder cells Yosys mapped the loop's sums and the popcounts as ripple
chains of about 1 ns a cell at the slow corner, and the first routed run of the retimed
logic gave -5.28 ns. Synthesis without the full-adder map gave -2.22 ns, and synthesis
module by module gave -1.33 ns, the path of note 15.5. The clock trees are built apart,
and the tree of clk125's four hundred flip-flops ended about 1 ns after the tree of
clk250's sixty, which took the half-cycle toggle sample in deser to -0.42 ns. The flow's
post-CTS hook now adds six clkbuf_2 on the clk250 port, which brings the two trees within
0.09 ns at the slow corner, inside the 0.2 ns that the SDC charges between them. These
figures come from design runs of ``flow/run.tcl`` at 4 cores.

16 Sign-off run time
====================

The figures of this section come from the clean-clone CI run of commit 22b57c3 on 8
cores. The attempts made on each item, with their figure comparisons, are in
``doc/run_time.rst`` sections 3 and 4, and each item still missed stands in
``signoff/pending`` with its best figure.

16.1 Run past its 30 minutes and 13,000 CPU seconds
---------------------------------------------------

The run took about 80 minutes and about 25,000 CPU seconds. The lane benches start only
after the slicer's samples and the interpolator, 17 minutes in, and take 24 to 29
minutes each, and the planted faults start after every row, la_miller's four model
runs last. The changes that were kept are listed in ``doc/run_time.rst`` section 2 and
3. The cause that remains is the simulated time of the decks, since matrix loads of the
BSIM4 devices take most of each run and neither a longer step nor looser tolerances held
the figures within 2 % or 1 ps.

16.2 Flow over 900 CPU seconds
------------------------------

The flow took 1,060 CPU seconds on its one core against 900. Pin access and the first
detailed pass take most of it. Ten attempts are recorded in ``doc/run_time.rst`` 4.6,
and the one chosen keeps setup at +0.058 ns at the slow corner, while a tighter setup
margin after the clock tree failed it by 8 ps.

16.3 Model and lane benches over their budgets
----------------------------------------------

The model bench took 631 to 767 CPU seconds a corner against 350, and the lane 1,350 to
1,723 against 800. The decision deck takes 300 to 480 seconds of each, and the lane's
operating point 55 to 174 seconds, where dynamic gmin stepping stalls at latches near
their metastable point. Source stepping fell back to a transient operating point at
``xagg1.xdcoc.vref`` without a word from ngspice and was refused. The attempts are in
``doc/run_time.rst`` 4.1, 4.2 and 4.7.

16.4 Interpolator, slicer, block and logic benches over their budgets
---------------------------------------------------------------------

pi and pi_boundary took 504 to 709 CPU seconds a corner together against 300, the 25
slicer samples 2,369 against 700, the other block benches about 2,960 against 1,000, and
edge_votes with the logic bench 957 against 450. A coarser step, bypass or a shorter
dwell moved a phase past 1 ps, lost edges at ff_cold, or moved a trim code by one, so
none was kept (``doc/run_time.rst`` 4.1, 4.3, 4.4 and 4.5).
