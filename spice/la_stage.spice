* ------------------------------------------------------------------------------
* la_stage.spice    CML limiting-amplifier stage with negative Miller
* ------------------------------------------------------------------------------

* The defaults size stage 2. Stage 1 takes wneg=2.5, so that its input
* stays capacitive and its step stays damped from a source of up to
* 3 kOhm, and a 20 um pair with 0.73 kOhm loads (wn=20 nfn=4 lload=1.7),
* which holds its gain and cuts its input load from 23 to 6 fF at ss_hot
* (la_ac). Stage 3 sets the slicer level with wload=2.85 lload=0.94
* mtail=16 wneg=2.

* The 0.6 kOhm loads of stages 1 and 2 keep the chain above 16 dB at
* 105 C on low-R poly, where both gm and R are at their lowest.

.subckt la_stage inp inn outp outn en ib vdd vss
+ wload=1.41 lload=1.4 wn=30 nfn=6 mtail=20 wneg=3

* ------------------------------------------------------------------------------
* Loads and input pair
* ------------------------------------------------------------------------------

xrp  vdd  outp vss  sky130_fd_pr__res_high_po  w={wload} l={lload}                $ 0.6 kOhm drops 0.6 V at 1 mA, stage 3 0.25 kOhm 0.2 V at 0.8 mA
xrn  vdd  outn vss  sky130_fd_pr__res_high_po  w={wload} l={lload}                $ 0.6 kOhm drops 0.6 V at 1 mA, stage 3 0.25 kOhm 0.2 V at 0.8 mA

xm1  outn inp  tail vss  sky130_fd_pr__nfet_01v8_lvt  w={wn} l=0.15 nf={nfn}
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}            $ gm/ID near 14 at 0.4 to 0.5 mA, low Vt widens the input range
xm2  outp inn  tail vss  sky130_fd_pr__nfet_01v8_lvt  w={wn} l=0.15 nf={nfn}
+    ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58*nfn} ps={2*wn+0.58*nfn}            $ gm/ID near 14 at 0.4 to 0.5 mA, low Vt widens the input range

* ------------------------------------------------------------------------------
* Negative Miller capacitance
* ------------------------------------------------------------------------------

* Each input couples to the output of its own phase, so the driving stage
* sees C x (1 - A) in place of part of the pair's gate and Miller load.
xcp  inp  outp  sky130_fd_pr__cap_mim_m3_1  w={wneg} l={wneg}                     $ 3 um (20 fF) flattens stage 2, 2.5 um in stage 1, 2 um in stage 3
xcn  inn  outn  sky130_fd_pr__cap_mim_m3_1  w={wneg} l={wneg}                     $ 3 um (20 fF) flattens stage 2, 2.5 um in stage 1, 2 um in stage 3

* ------------------------------------------------------------------------------
* Tail and enable
* ------------------------------------------------------------------------------

* The diode carries the same series switch as each tail unit, held on,
* so the switch drop does not skew the mirror ratio.
xmd   ib   ib   dsw  vss  sky130_fd_pr__nfet_01v8  w=10 l=1
+     ad=2.9 as=2.9 pd=20.58 ps=20.58                                            $ 0.2 V overdrive at 50 uA, area for 1 % current matching
xmdsw dsw  vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15
+     ad=0.29 as=0.29 pd=2.58 ps=2.58                                            $ copy of one tail switch unit
xmt   tail ib   tsw  vss  sky130_fd_pr__nfet_01v8  w=10 l=1 m={mtail}
+     ad=2.9 as=2.9 pd=20.58 ps=20.58                                            $ mtail units of 50 uA
xmsw  tsw  en   vss  vss  sky130_fd_pr__nfet_01v8  w=1 l=0.15 m={mtail}
+     ad=0.29 as=0.29 pd=2.58 ps=2.58                                            $ 40 mV at 50 uA a unit, off when en is low

.ends la_stage
