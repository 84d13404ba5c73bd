* ------------------------------------------------------------------------------
* inv.spice     Inverter
* ------------------------------------------------------------------------------

.subckt inv a y vdd vss

xp1  y         a       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ up to four mux selects, twice n
xn1  y         a       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ up to four mux selects
cw_y y         vss     0.5f                                                                                        $ estimated wire load

.ends inv
