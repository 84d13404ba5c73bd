* ------------------------------------------------------------------------------
* div4.spice      Divide ck0 by 4 and 8, with load frame
* ------------------------------------------------------------------------------

.subckt div4 ck0 clk250 clk125 frame vdd vss

* Johnson pair, lead one ck0 cycle ahead of clk250
xflip    clk250     clk250b  vdd vss inv
xlead    clk250b    ck0  lead       vdd vss dff
xlag     lead       ck0  clk250     vdd vss dff

* frame, high in the ck0 cycle before clk250 rises
xdecode  lead  clk250  frame_next  vdd vss nor2
xframe   frame_next ck0  frame      vdd vss dff

* clk125 turns over as clk250 rises, from a flip-flop on the same edge
xturn    clk125     clk125b  vdd vss inv
xframeb  frame      frameb   vdd vss inv
xpick    clk125  clk125b  frame  frameb  half_next  vdd vss mux2
xhalf    half_next  ck0  clk125     vdd vss dff

.ends div4
