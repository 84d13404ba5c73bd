* ------------------------------------------------------------------------------
* strongarm.spice    StrongARM slicer, NAND latch and signed offset trim
* ------------------------------------------------------------------------------
.subckt strongarm inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* ------------------------------------------------------------------------------
* Input pair and clocked tail
* ------------------------------------------------------------------------------
* The inputs sit 80 to 120 mV below vdd, so only an NMOS pair evaluates there.
xtail      tail     clk      vss      vss  sky130_fd_pr__nfet_01v8  w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ sets 300 ps at ss_hot with 5 mV and the trim's fixed load
xinputp    midp     inp      tail     vss  sky130_fd_pr__nfet_01v8  w=9     l=0.2  nf=2  ad=2.61   as=2.61   pd=19.16  ps=19.16  $ pair sigma near 5 mV with the kit's mismatch
xinputn    midn     inn      tail     vss  sky130_fd_pr__nfet_01v8  w=9     l=0.2  nf=2  ad=2.61   as=2.61   pd=19.16  ps=19.16  $ matches xinputp

* ------------------------------------------------------------------------------
* Regenerative latch and reset
* ------------------------------------------------------------------------------
xcrossnp   setn     resetn   midp     vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ regenerates the trim's fixed load within 300 ps
xcrossnn   resetn   setn     midn     vss  sky130_fd_pr__nfet_01v8  w=5     l=0.15 nf=1  ad=1.45   as=1.45   pd=10.58  ps=10.58  $ matches xcrossnp
xcrosspp   setn     resetn   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=0.15 nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78   $ small, only finishes the swing
xcrosspn   resetn   setn     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=0.15 nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78   $ matches xcrosspp
xresetp    setn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ resets 35 fF of output and trim in 300 ps
xresetn    resetn   clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches xresetp
xresetmp   midp     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ resets midp with the tail through xinputp
xresetmn   midn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ matches xresetmp

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Complementary banks keep the same capacitance on at every code, so the code
* does not move the decision. Bits 1 to 5 move their units from one output to the
* other, and a unit moved counts twice, so bit b holds 2^(b-1) units a side. Bit 0
* switches one unit onto resetn alone, and the always-on unit on setn balances it
* at code 0. The units on resetn less those on setn are then the signed code, and
* the load on the two outputs together changes by one unit at most.
* A capacitor is on while its line is low. Scale each inverter with its units,
* or the upper bits lose weight behind a weak driver.
xtrimp0    trimb0   trim0    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 1 off unit at vdd
xtrimn0    trimb0   trim0    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ grounds 1 unit within a few ps
xcap0      trimb0   resetn   trimb0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1 unit of about 0.3 fF, one code step
xtrimp1    trimb1   trim1    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 1 off unit at vdd
xtrimn1    trimb1   trim1    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ grounds 1 unit within a few ps
xtrimtp1   trimt1   trimb1   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xtrimp1 for the other bank
xtrimtn1   trimt1   trimb1   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xtrimn1
xcapr1     trimb1   resetn   trimb1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1 unit, on while trim1 is high
xcaps1     trimt1   setn     trimt1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1 unit, on while trim1 is low
xtrimp2    trimb2   trim2    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 2 off units at vdd
xtrimn2    trimb2   trim2    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ grounds 2 units within a few ps
xtrimtp2   trimt2   trimb2   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xtrimp2 for the other bank
xtrimtn2   trimt2   trimb2   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xtrimn2
xcapr2     trimb2   resetn   trimb2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.2436 as=0.2436 pd=2.84   ps=2.84   $ 2 units, on while trim2 is high
xcaps2     trimt2   setn     trimt2   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.2436 as=0.2436 pd=2.84   ps=2.84   $ 2 units, on while trim2 is low
xtrimp3    trimb3   trim3    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 4 off units at vdd
xtrimn3    trimb3   trim3    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ grounds 4 units within a few ps
xtrimtp3   trimt3   trimb3   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xtrimp3 for the other bank
xtrimtn3   trimt3   trimb3   vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ matches xtrimn3
xcapr3     trimb3   resetn   trimb3   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.4872 as=0.4872 pd=5.68   ps=5.68   $ 4 units, on while trim3 is high
xcaps3     trimt3   setn     trimt3   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.4872 as=0.4872 pd=5.68   ps=5.68   $ 4 units, on while trim3 is low
xtrimp4    trimb4   trim4    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ holds 8 off units at vdd
xtrimn4    trimb4   trim4    vss      vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ grounds 8 units within a few ps
xtrimtp4   trimt4   trimb4   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ matches xtrimp4 for the other bank
xtrimtn4   trimt4   trimb4   vss      vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ matches xtrimn4
xcapr4     trimb4   resetn   trimb4   vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.9744 as=0.9744 pd=11.36  ps=11.36  $ 8 units, on while trim4 is high
xcaps4     trimt4   setn     trimt4   vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.9744 as=0.9744 pd=11.36  ps=11.36  $ 8 units, on while trim4 is low
xtrimp5    trimb5   trim5    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ holds 16 off units at vdd
xtrimn5    trimb5   trim5    vss      vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=1  ad=0.9744 as=0.9744 pd=7.3    ps=7.3    $ grounds 16 units within a few ps
xtrimtp5   trimt5   trimb5   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ matches xtrimp5 for the other bank
xtrimtn5   trimt5   trimb5   vss      vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=1  ad=0.9744 as=0.9744 pd=7.3    ps=7.3    $ matches xtrimn5
xcapr5     trimt5   resetn   trimt5   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=1.949  as=1.949  pd=22.72  ps=22.72  $ 16 units, on while trim5 is low (sign bit)
xcaps5     trimb5   setn     trimb5   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=1.949  as=1.949  pd=22.72  ps=22.72  $ 16 units, on while trim5 is high
xcapd      vss      setn     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ always on, balances bit 0 at code 0

* ------------------------------------------------------------------------------
* NAND SR latch
* ------------------------------------------------------------------------------
* setn low sets q and resetn low clears it. Both stay high through reset, which
* holds the state. Keep the input transistors at the bottom of each stack, so their
* load on setn and resetn does not follow the stored state and cause hysteresis.
xsetp      q        setn     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.8   l=0.15 nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   $ drives q with 8 fF to half supply fast
xholdp     q        qb       vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keeper only
xsetn      stackq   setn     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds q low in reset
xholdn     q        qb       stackq   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds q low in reset
xclearp    qb       resetn   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.8   l=0.15 nf=1  ad=0.522  as=0.522  pd=4.18   ps=4.18   $ matches xsetp, equal load on resetn
xholdbp    qb       q        vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ keeper only
xclearn    stackqb  resetn   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xsetn
xholdbn    qb       q        stackqb  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds qb low in reset

* ------------------------------------------------------------------------------
* Fast clear of q and qb
* ------------------------------------------------------------------------------
* The NAND path clears q only after qb has risen. These inverters pull q or qb down
* straight from the falling output, which saves one gate delay at ss_hot.
xclearip   resetp   resetn   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ turns xclearq on early in the fall
xclearin   resetp   resetn   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ only discharges resetp in reset
xsetip     setp     setn     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matches xclearip
xsetin     setp     setn     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches xclearin
xclearq    q        resetp   vss      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ clears q with 8 fF without the NAND delay
xclearqb   qb       setp     vss      vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matches xclearq
.ends strongarm
