.. ------------------------------------------------------------------------------
.. bringup.rst    Lane bring-up from stand-ins to transistors
.. ------------------------------------------------------------------------------

======================
Tabrec lane bring-up
======================

1 Method
========

The lane deck of ``benches/lane.py`` was first closed on behavioural stand-ins of the TIA,
the LA stage, the offset loop, the sampler, the interpolator and the CML-to-CMOS
converter (``tests/standins/standins.spice``). The pad, bias, flip-flops, demultiplexers
and divider were transistors from the start. Each stand-in was then replaced by its
transistor block and the lane rerun. The stand-ins live under ``tests/`` and are never
named in ``signoff/``. ``tests/standins/bringup.py --standins tia,la_stage --out DIR``
repeats such a run.

Every run below is a schematic run at tt with both aggressors, 80 bits sent, and 56 bits
compared after a 24-bit preamble. The interpolator code was set by hand (code 3 on the
stand-in interpolator), since the code choice needs the real clock path.

2 Runs
======

The runs are listed in the order of the swaps, with the figures the lane deck printed.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 12 14 20

   * - Blocks still stand-ins
     - Errors
     - Bits
     - Eye (mV)
     - Early / late
     - Note
   * - tia, la_stage, dcoc, strongarm, pi, cml2cmos
     - 0
     - 56
     - 291
     - 26 / 0
     - after the fixes of section 3
   * - tia, dcoc, strongarm, pi, cml2cmos
     - 0
     - 56
     - 177
     - 26 / 0
     - LA stages on transistors
   * - dcoc, strongarm, pi, cml2cmos
     - 0
     - 56
     - 363
     - 0 / 26
     - TIA on transistors
   * - strongarm, pi, cml2cmos
     - 0
     - 56
     - 361
     - 0 / 26
     - offset loop on transistors
   * - pi, cml2cmos
     - 0
     - 56
     - 355
     - 0 / 27
     - samplers on transistors
   * - none, code 21
     - 0
     - 56
     - 353
     - 28 / 0
     - interpolator and converters on transistors, swapped together
   * - none, code 5
     - 0
     - 56
     - 351
     - 0 / 28
     - as above, 16 codes earlier

The two last runs bracket the lock point. At code 21 every vote is early, and at code 5
every vote is late, so both point back to a code between them. The full lane run of the
``lane`` bench then chooses its own code, as the README's results say.

3 Failures met
==============

The first all-stand-in run could not find an operating point, because the aggressor
fixture left its offset loop's sense nets open. They now sense the aggressor's LA stage 1.

With KLU and trapezoidal integration, the stand-in sampler's XSPICE parts stopped the
transient at 32 ns (time step too small). XSPICE parts also force the truncation tolerance
to 1, which made that run take 5.5 minutes for 35 ns. The transistor sampler replaced
them before the timing runs.

The stand-in TIA first inverted the signal (16 errors in 40 bits), and the stand-in offset
loop then ran with the wrong sign and railed. Both signs were corrected against the
transistor blocks' own.

Replacing the TIA stand-in first, with the LA stage still a stand-in, left ngspice without
an operating point after gmin and source stepping (the transistor TIA's balance loop drives
a stand-in input with no load). The LA stages were swapped first instead.
