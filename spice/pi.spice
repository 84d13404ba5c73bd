* ------------------------------------------------------------------------------
* pi.spice    Quadrature current-mode phase interpolator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Segment
* ------------------------------------------------------------------------------

.subckt pi_segment suma sumb sela selb nbias vss
xtail   tail   nbias  vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=1    m=5   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 62.5 uA from five 12.5 uA units
xsela   suma   sela   tail   vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 40 mV drop at 62.5 uA
xselb   sumb   selb   tail   vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 40 mV drop at 62.5 uA
.ends pi_segment

* ------------------------------------------------------------------------------
* Interpolator
* ------------------------------------------------------------------------------

.subckt pi_half ap an bp bn op on
+ wt1 wt2 wt3 wt4 wt5 wt6 wt7 wt8 wt9 wt10 wt11 wt12 wt13 wt14 wt15 wt16
+ wc1 wc2 wc3 wc4 wc5 wc6 wc7 wc8 wc9 wc10 wc11 wc12 wc13 wc14 wc15 wc16
+ apos aneg bpos bneg nbias vdd vss

* segments, on B while the line is high
xseg1   suma   sumb   wc1    wt1    nbias  vss    pi_segment
xseg2   suma   sumb   wc2    wt2    nbias  vss    pi_segment
xseg3   suma   sumb   wc3    wt3    nbias  vss    pi_segment
xseg4   suma   sumb   wc4    wt4    nbias  vss    pi_segment
xseg5   suma   sumb   wc5    wt5    nbias  vss    pi_segment
xseg6   suma   sumb   wc6    wt6    nbias  vss    pi_segment
xseg7   suma   sumb   wc7    wt7    nbias  vss    pi_segment
xseg8   suma   sumb   wc8    wt8    nbias  vss    pi_segment
xseg9   suma   sumb   wc9    wt9    nbias  vss    pi_segment
xseg10  suma   sumb   wc10   wt10   nbias  vss    pi_segment
xseg11  suma   sumb   wc11   wt11   nbias  vss    pi_segment
xseg12  suma   sumb   wc12   wt12   nbias  vss    pi_segment
xseg13  suma   sumb   wc13   wt13   nbias  vss    pi_segment
xseg14  suma   sumb   wc14   wt14   nbias  vss    pi_segment
xseg15  suma   sumb   wc15   wt15   nbias  vss    pi_segment
xseg16  suma   sumb   wc16   wt16   nbias  vss    pi_segment

* sign selection
xsap    tap    apos   suma   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 0.1 V drop at the full 1 mA
xsan    tan    aneg   suma   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 0.1 V drop at the full 1 mA
xsbp    tbp    bpos   sumb   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 0.1 V drop at the full 1 mA
xsbn    tbn    bneg   sumb   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ 0.1 V drop at the full 1 mA

* input pairs, the negative pair with crossed drains
xap1    on     ap     tap    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xap2    op     an     tap    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xan1    op     ap     tan    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xan2    on     an     tan    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xbp1    on     bp     tbp    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xbp2    op     bn     tbp    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xbn1    op     bp     tbn    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential
xbn2    on     bn     tbn    vss    sky130_fd_pr__nfet_01v8      w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58   $ steers 1 mA with 0.3 V differential

* load, second pole of the interpolating filter
* The summed currents switch almost fully at every corner, so the output pole
* must turn them into ramps that stay straight over the 250 ps between I and Q.
xrp     vdd    op     vss           sky130_fd_pr__res_high_po    w=2    l=2.5                                            $ 600 Ohm, 0.3 V drop at 0.5 mA
xrn     vdd    on     vss           sky130_fd_pr__res_high_po    w=2    l=2.5                                            $ 600 Ohm, 0.3 V drop at 0.5 mA
xcp     op     vss                  sky130_fd_pr__cap_mim_m3_1   w=15   l=15                                             $ 300 ps with 600 Ohm, ramps near linear across 250 ps
xcn     on     vss                  sky130_fd_pr__cap_mim_m3_1   w=15   l=15                                             $ 300 ps with 600 Ohm, ramps near linear across 250 ps
cw_op   op     vss                  10f                                                                                  $ estimated wire load
cw_on   on     vss                  10f                                                                                  $ estimated wire load
cw_suma suma   vss                  5f                                                                                   $ estimated wire load
cw_sumb sumb   vss                  5f                                                                                   $ estimated wire load
.ends pi_half

* ------------------------------------------------------------------------------
* Code line buffer
* ------------------------------------------------------------------------------

.subckt pi_line in true comp vdd vss
xn1     comp   in     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, the line is static
xp1     comp   in     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ trip point near vdd/2
xn2     true   comp   vss    vss    sky130_fd_pr__nfet_01v8      w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum, the line is static
xp2     true   comp   vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84 l=0.15       ad=0.2436 as=0.2436 pd=2.26   ps=2.26    $ trip point near vdd/2
.ends pi_line

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------

.subckt pi ckip ckin ckqp ckqn signi signq
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ oip oin oqp oqn ib vdd vss

* input low-pass, first pole of the interpolating filter
xrip    ckip   gip    vss           sky130_fd_pr__res_high_po    w=1    l=1.9                                            $ 1 kOhm, 200 ps with the pair gates
xrin    ckin   gin    vss           sky130_fd_pr__res_high_po    w=1    l=1.9                                            $ 1 kOhm, 200 ps with the pair gates
xrqp    ckqp   gqp    vss           sky130_fd_pr__res_high_po    w=1    l=1.9                                            $ 1 kOhm, 200 ps with the pair gates
xrqn    ckqn   gqn    vss           sky130_fd_pr__res_high_po    w=1    l=1.9                                            $ 1 kOhm, 200 ps with the pair gates
xcip    gip    vss                  sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                            $ 200 ps with 1 kOhm
xcin    gin    vss                  sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                            $ 200 ps with 1 kOhm
xcqp    gqp    vss                  sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                            $ 200 ps with 1 kOhm
xcqn    gqn    vss                  sky130_fd_pr__cap_mim_m3_1   w=8.5  l=8.5                                            $ 200 ps with 1 kOhm
cw_gip  gip    vss                  5f                                                                                   $ estimated wire load
cw_gin  gin    vss                  5f                                                                                   $ estimated wire load
cw_gqp  gqp    vss                  5f                                                                                   $ estimated wire load
cw_gqn  gqn    vss                  5f                                                                                   $ estimated wire load

* bias
xbias   ib     ib     vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=1    m=4   ad=0.58   as=0.58   pd=4.58   ps=4.58    $ 50 uA in four 12.5 uA units

* code lines
xlsi    signi  sit    sic    vdd    vss    pi_line
xlsq    signq  sqt    sqc    vdd    vss    pi_line
xlw1    w1     wt1    wc1    vdd    vss    pi_line
xlw2    w2     wt2    wc2    vdd    vss    pi_line
xlw3    w3     wt3    wc3    vdd    vss    pi_line
xlw4    w4     wt4    wc4    vdd    vss    pi_line
xlw5    w5     wt5    wc5    vdd    vss    pi_line
xlw6    w6     wt6    wc6    vdd    vss    pi_line
xlw7    w7     wt7    wc7    vdd    vss    pi_line
xlw8    w8     wt8    wc8    vdd    vss    pi_line
xlw9    w9     wt9    wc9    vdd    vss    pi_line
xlw10   w10    wt10   wc10   vdd    vss    pi_line
xlw11   w11    wt11   wc11   vdd    vss    pi_line
xlw12   w12    wt12   wc12   vdd    vss    pi_line
xlw13   w13    wt13   wc13   vdd    vss    pi_line
xlw14   w14    wt14   wc14   vdd    vss    pi_line
xlw15   w15    wt15   wc15   vdd    vss    pi_line
xlw16   w16    wt16   wc16   vdd    vss    pi_line

* I' from I and Q, Q' from Q and -I
xhi     gip gin gqp gqn oip oin
+ wt1 wt2 wt3 wt4 wt5 wt6 wt7 wt8 wt9 wt10 wt11 wt12 wt13 wt14 wt15 wt16
+ wc1 wc2 wc3 wc4 wc5 wc6 wc7 wc8 wc9 wc10 wc11 wc12 wc13 wc14 wc15 wc16
+ sit sic sqt sqc ib vdd vss pi_half
xhq     gqp gqn gin gip oqp oqn
+ wt1 wt2 wt3 wt4 wt5 wt6 wt7 wt8 wt9 wt10 wt11 wt12 wt13 wt14 wt15 wt16
+ wc1 wc2 wc3 wc4 wc5 wc6 wc7 wc8 wc9 wc10 wc11 wc12 wc13 wc14 wc15 wc16
+ sit sic sqt sqc ib vdd vss pi_half
.ends pi
