* ------------------------------------------------------------------------------
* bias.spice    Reference mirror for the LA, offset loop and PI
* ------------------------------------------------------------------------------

.subckt bias iref ib_dcoc ib_la1 ib_la2 ib_la3 ib_pi vdd vss

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* bench 50 uA enters iref; long channels keep the mirrors flat over 0.45 V to vdd-0.35 V
xnref  iref  iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.3 V overdrive at 50 uA
xnpref pgate iref  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1:1 into the PMOS diode
xppref pgate pgate vdd  vdd  sky130_fd_pr__pfet_01v8  w=16 l=1  nf=2  ad=2.32  as=4.64  pd=18.58 ps=37.16  $ 0.3 V overdrive at 50 uA
cw_pgate pgate vdd 20f                                                                                      $ estimated wire load on the gate line

* ------------------------------------------------------------------------------
* 50 uA outputs
* ------------------------------------------------------------------------------

xpdcoc ib_dcoc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  $ copy of the diode
xpla1  ib_la1  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  $ copy of the diode
xpla2  ib_la2  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  $ copy of the diode
xpla3  ib_la3  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  $ copy of the diode
xppi   ib_pi   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=37.16  $ copy of the diode

.ends bias
