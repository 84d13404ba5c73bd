* ------------------------------------------------------------------------------
* gm_bias.spice    Constant-gm TIA bias on the loads' poly
* ------------------------------------------------------------------------------

.subckt gm_bias ib izero vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* The loop settles where the four-unit device loses across xr what the unit
* gains in gate drive, so gm times R holds while the current follows the poly
* and the mobility.
xunit     ngate    ngate  vss      vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  m=1
+         ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 50 uA at tt in moderate inversion, like the pair
xscaled   pgate    ngate  rsource  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5  m=4
+         ad=1.16  as=1.16  pd=8.58  ps=8.58   $ four units, half the unit's overdrive
xr        rsource  vss    vss           sky130_fd_pr__res_high_po_1p41  w=1.41  l=7.2   $ loads' poly and width, 2.2 times a load for 50 uA at tt
xpdiode   pgate    pgate  vdd      vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  m=2
+         ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.3 V overdrive at 50 uA, as the bias block's diode
xpmirror  ngate    pgate  vdd      vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  m=2
+         ad=2.32  as=2.32  pd=16.58  ps=16.58   $ matches xpdiode
xhold     pgate    vdd    sky130_fd_pr__cap_mim_m3_1  w=20  l=20   $ 0.8 pF filters the core's noise from the copies

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* With no current ngate sits at 0 V, start rises with the supply and xkick
* lifts ngate. Once ngate carries the operating current, xclear holds start
* low and xkick turns off. A kick from pgate into ngate held both near 0.6 V at
* ss_cold, a second stable state, so it feeds from vdd.
xpull   start  vss    vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=10
+       ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ long and narrow, about 1 uA from the supply
xclear  start  ngate  vss    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.5
+       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sinks several times xpull at the unit's gate drive
xkick   vdd    start  ngate  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5
+       ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, off by the unit's threshold once running

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

xib     ib     pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  m=2
+       ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1:1 copy into the TIA's ib diode
xizero  izero  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=8  l=1  m=2
+       ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1:1 copy into the TIA's izero diode

.ends gm_bias
