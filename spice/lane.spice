* ------------------------------------------------------------------------------
* lane.spice    Tabrec receiver lane, pad to 16-bit word
* ------------------------------------------------------------------------------

.subckt lane in iref ckip ckin ckqp ckqn signi signq
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5
+ la_en hold cal calb
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk250 clk125 railed vdd vss

xfront  in iref ck0 ck90 ck180 ck270
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5
+       la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd vss   front

* ------------------------------------------------------------------------------
* Clock path
* ------------------------------------------------------------------------------

xpi    ckip ckin ckqp ckqn signi signq
+      w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+      oip oin oqp oqn ib_pi vdd vss                                    pi
xcki   oip oin ck0  ck180 vdd vss                                       cml2cmos
xckq   oqp oqn ck90 ck270 vdd vss                                       cml2cmos

* ------------------------------------------------------------------------------
* Demultiplexers and divider
* ------------------------------------------------------------------------------

xdiv    ck0 clk250 clk125 frame vdd vss                                 div4
xdd0    sd0   ck0   ck180 frame    frame180 d0 d2 d4 d6 vdd vss         demux14
xde90   se90  ck90  ck270 frame    frame270 e0 e2 e4 e6 vdd vss         demux14
xdd180  sd180 ck180 ck0   frame180 last180  d1 d3 d5 d7 vdd vss         demux14
xde270  se270 ck270 ck90  frame270 last270  e1 e3 e5 e7 vdd vss         demux14

* The divider's four clock pins hang on ck0 only, so the other three phases
* carry four idle flip-flops each. Equal loads keep the phases equally late.
xidle90  vss   ck90  idle90  vdd vss  dff  m=4                          $ as xdiv on ck0
xidle180 vss   ck180 idle180 vdd vss  dff  m=4                          $ as xdiv on ck0
xidle270 vss   ck270 idle270 vdd vss  dff  m=4                          $ as xdiv on ck0

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_ck0   ck0   vss 15f   $ estimated wire load, clock route to sampler and demux
cw_ck90  ck90  vss 15f   $ estimated wire load, clock route to sampler and demux
cw_ck180 ck180 vss 15f   $ estimated wire load, clock route to sampler and demux
cw_ck270 ck270 vss 15f   $ estimated wire load, clock route to sampler and demux
cw_sd0   sd0   vss 5f    $ estimated wire load, sampler to demux
cw_se90  se90  vss 5f    $ estimated wire load, sampler to demux
cw_sd180 sd180 vss 5f    $ estimated wire load, sampler to demux
cw_se270 se270 vss 5f    $ estimated wire load, sampler to demux

.ends lane
