* ------------------------------------------------------------------------------
* nor2.spice    Two-input NOR gate
* ------------------------------------------------------------------------------

.subckt nor2 a b y vdd vss

xp1  stack     a       vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked pull-up, three times n
xp2  y         b       stack     vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ stacked pull-up, three times n
xn1  y         a       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xn2  y         b       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
cw_y y         vss     0.5f                                                                                        $ estimated wire load

.ends nor2
