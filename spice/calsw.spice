* ------------------------------------------------------------------------------
* calsw.spice    Slicer-input calibration short
* ------------------------------------------------------------------------------

.subckt calsw p n en enb vdd vss

* The slicer common mode sits 80 to 120 mV under vdd, where only the PMOS
* conducts. The NMOS stays at minimum size for lower common modes.
xmp  p  enb  n  vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.15 nf=4
+    ad=4.64 as=4.64 pd=34.32 ps=34.32                                           $ 0.27 kOhm at 1.6 V, leaves a third of stage 3's offset
xmn  p  en   n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15
+    ad=0.12 as=0.12 pd=1.42 ps=1.42                                             $ minimum, off above 1.5 V common mode

.ends calsw
