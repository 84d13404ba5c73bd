* ------------------------------------------------------------------------------
* mux2.spice    Transmission-gate two-input multiplexer
* ------------------------------------------------------------------------------

.subckt mux2 a b sel selb y vdd vss

* Inputs must come from static outputs, since y shares their charge. The select
* and its complement come from outside, so one inverter serves a whole word.

* a while sel is low, b while sel is high
xn1  y         selb    a         vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xp1  y         sel     a         vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xn2  y         sel     b         vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xp2  y         selb    b         vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
cw_y y         vss     0.5f                                                                                        $ estimated wire load

.ends mux2
