* ------------------------------------------------------------------------------
* mux2.spice    Transmission-gate two-input multiplexer
* ------------------------------------------------------------------------------

.subckt mux2 a b sel y vdd vss

* Inputs must come from static outputs, since y shares their charge.

xp0  selb      sel     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two gates, twice n
xn0  selb      sel     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two gates

* a while sel is low, b while sel is high
xn1  y         selb    a         vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xp1  y         sel     a         vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xn2  y         sel     b         vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
xp2  y         selb    b         vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one flip-flop input
cw_y y         vss     0.5f                                                                                        $ estimated wire load

.ends mux2
