* ------------------------------------------------------------------------------
* strongarm.spice    StrongARM slicer, NAND latch and signed offset trim
* ------------------------------------------------------------------------------
.subckt strongarm inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss

* ------------------------------------------------------------------------------
* Input pair and clocked tail
* ------------------------------------------------------------------------------
* The inputs sit 80 to 120 mV below vdd, so only an NMOS pair evaluates there.
xtail      tail     clk      vss      vss  sky130_fd_pr__nfet_01v8  w=2.6   l=0.15 nf=1  ad=0.754  as=0.754  pd=5.78   ps=5.78   $ sets 300 ps at ss_hot with 5 mV
xinputp    midp     inp      tail     vss  sky130_fd_pr__nfet_01v8  w=9     l=0.2  nf=2  ad=2.61   as=2.61   pd=19.16  ps=19.16  $ pair sigma near 5 mV with the kit's mismatch
xinputn    midn     inn      tail     vss  sky130_fd_pr__nfet_01v8  w=9     l=0.2  nf=2  ad=2.61   as=2.61   pd=19.16  ps=19.16  $ matches xinputp

* ------------------------------------------------------------------------------
* Regenerative latch and reset
* ------------------------------------------------------------------------------
xcrossnp   setn     resetn   midp     vss  sky130_fd_pr__nfet_01v8  w=4.2   l=0.15 nf=1  ad=1.218  as=1.218  pd=8.98   ps=8.98   $ its mismatch reaches the input halved
xcrossnn   resetn   setn     midn     vss  sky130_fd_pr__nfet_01v8  w=4.2   l=0.15 nf=1  ad=1.218  as=1.218  pd=8.98   ps=8.98   $ matches xcrossnp
xcrosspp   setn     resetn   vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=0.15 nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78   $ small, only finishes the swing
xcrosspn   resetn   setn     vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.6   l=0.15 nf=1  ad=0.174  as=0.174  pd=1.78   ps=1.78   $ matches xcrosspp
xresetp    setn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ resets 35 fF of output and trim in 300 ps
xresetn    resetn   clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches xresetp
xresetmp   midp     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ resets midp with the tail through xinputp
xresetmn   midn     clk      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.8   l=0.15 nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18   $ matches xresetmp

* ------------------------------------------------------------------------------
* Offset trim
* ------------------------------------------------------------------------------
* Bits 0 to 4 switch gate capacitance onto resetn and bit 5 onto setn, so a
* positive code slows resetn and raises the count of ones. A capacitor is on while
* its inverted line is low. Scale each inverter with its bit, or the upper bits
* lose weight behind a weak driver and the off units unbalance the outputs.
xtrimp0    trimb0   trim0    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 1 off unit at vdd
xtrimn0    trimb0   trim0    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ grounds 1 unit within a few ps
xcap0      trimb0   resetn   trimb0   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ 1 unit of about 0.3 fF, 2.3 mV a unit at tt
xtrimp1    trimb1   trim1    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 2 off units at vdd
xtrimn1    trimb1   trim1    vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ grounds 2 units within a few ps
xcap1      trimb1   resetn   trimb1   vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=2  ad=0.2436 as=0.2436 pd=2.84   ps=2.84   $ binary weight, 2 units
xtrimp2    trimb2   trim2    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds 4 off units at vdd
xtrimn2    trimb2   trim2    vss      vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ grounds 4 units within a few ps
xcap2      trimb2   resetn   trimb2   vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=4  ad=0.4872 as=0.4872 pd=5.68   ps=5.68   $ binary weight, 4 units
xtrimp3    trimb3   trim3    vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ holds 8 off units at vdd
xtrimn3    trimb3   trim3    vss      vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ grounds 8 units within a few ps
xcap3      trimb3   resetn   trimb3   vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=8  ad=0.9744 as=0.9744 pd=11.36  ps=11.36  $ binary weight, 8 units
xtrimp4    trimb4   trim4    vdd      vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94   $ holds 16 off units at vdd
xtrimn4    trimb4   trim4    vss      vss  sky130_fd_pr__nfet_01v8  w=3.36  l=0.15 nf=1  ad=0.9744 as=0.9744 pd=7.3    ps=7.3    $ grounds 16 units within a few ps
xcap4      trimb4   resetn   trimb4   vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=16 ad=1.9488 as=1.9488 pd=22.72  ps=22.72  $ binary weight, 16 units
xtrimp5    trimb5   trim5    vdd      vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15 nf=1  ad=0.9744 as=0.9744 pd=7.3    ps=7.3    $ holds 32 off units at vdd
xtrimn5    trimb5   trim5    vss      vss  sky130_fd_pr__nfet_01v8  w=6.72  l=0.15 nf=1  ad=1.9488 as=1.9488 pd=14.02  ps=14.02  $ grounds 32 units within a few ps
xcap5      trimb5   setn     trimb5   vss  sky130_fd_pr__nfet_01v8  w=13.44 l=0.15 nf=32 ad=3.8976 as=3.8976 pd=45.44  ps=45.44  $ binary weight, 32 units
xtrimpd    trimbd   vss      vdd      vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds the dummy unit off
xtrimnd    trimbd   vss      vss      vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matches the bit 0 inverter
xcapd      trimbd   resetn   trimbd   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ brings resetn to 32 units like setn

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
