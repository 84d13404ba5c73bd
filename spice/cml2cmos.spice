* ------------------------------------------------------------------------------
* cml2cmos.spice    CML clock to rail-to-rail true and complement
* ------------------------------------------------------------------------------

.subckt cml2cmos inp inn out outb vdd vss

* ------------------------------------------------------------------------------
* Reference and preamplifier
* ------------------------------------------------------------------------------

xrref   vdd    nref   vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=4                                              $ 28 uA reference, the cell has no bias pin
xnref   nref   nref   vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.5        ad=0.29   as=0.29   pd=2.58   ps=2.58    $ unit of the tail mirrors
xtail   tail   nref   vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.5  m=14  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ 0.4 mA
xinp    an     inp    tail   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ gain of 3
xinn    ap     inn    tail   vss    sky130_fd_pr__nfet_01v8      w=10   l=0.15       ad=2.9    as=2.9    pd=20.58  ps=20.58   $ gain of 3
xrlp    vdd    ap     vss           sky130_fd_pr__res_high_po    w=1    l=4                                              $ 1.7 kOhm, 0.6 V swing
xrln    vdd    an     vss           sky130_fd_pr__res_high_po    w=1    l=4                                              $ 1.7 kOhm, 0.6 V swing
cw_ap   ap     vss                  3f                                                                                   $ estimated wire load
cw_an   an     vss                  3f                                                                                   $ estimated wire load

* ------------------------------------------------------------------------------
* Level restore
* ------------------------------------------------------------------------------

* Both first inverters sit on the bias node, which the duty-cycle loop moves.
* The loop moves both trip points together and leaves their difference, and
* at ss_cold a difference past about 100 mV drops clock edges. Keep each
* device one wide finger, whose trip point has a 5 mV sigma under the kit's
* mismatch.
xccp    an     xp                   sky130_fd_pr__cap_mim_m3_1   w=7    l=7                                              $ 100 fF, 0.85 of the swing reaches xp
xccn    ap     xn                   sky130_fd_pr__cap_mim_m3_1   w=7    l=7                                              $ 100 fF, 0.85 of the swing reaches xn
xrbp    bias   xp     vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=1.4                                            $ 10 kOhm, 1 ns with the coupling
xrbn    bias   xn     vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=1.4                                            $ 10 kOhm, 1 ns with the coupling
xn1p    yp     xp     vss    vss    sky130_fd_pr__nfet_01v8      w=3.36 l=0.15       ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ gain of 5, 8 mV threshold sigma
xp1p    yp     xp     vdd    vdd    sky130_fd_pr__pfet_01v8      w=6.72 l=0.15       ad=1.9488 as=1.9488 pd=14.02  ps=14.02   $ gain of 5, 6 mV threshold sigma
xn1n    yn     xn     vss    vss    sky130_fd_pr__nfet_01v8      w=3.36 l=0.15       ad=0.9744 as=0.9744 pd=7.3    ps=7.3     $ gain of 5, 8 mV threshold sigma
xp1n    yn     xn     vdd    vdd    sky130_fd_pr__pfet_01v8      w=6.72 l=0.15       ad=1.9488 as=1.9488 pd=14.02  ps=14.02   $ gain of 5, 6 mV threshold sigma
xn2p    zp     yp     vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58    $ fan-out of 3 to the driver
xp2p    zp     yp     vdd    vdd    sky130_fd_pr__pfet_01v8      w=4.5  l=0.15       ad=1.305  as=1.305  pd=9.58   ps=9.58    $ fan-out of 3 to the driver
xn2n    zn     yn     vss    vss    sky130_fd_pr__nfet_01v8      w=2    l=0.15       ad=0.58   as=0.58   pd=4.58   ps=4.58    $ fan-out of 3 to the driver
xp2n    zn     yn     vdd    vdd    sky130_fd_pr__pfet_01v8      w=4.5  l=0.15       ad=1.305  as=1.305  pd=9.58   ps=9.58    $ fan-out of 3 to the driver
xn3p    out    zp     vss    vss    sky130_fd_pr__nfet_01v8      w=7    l=0.15       ad=2.03   as=2.03   pd=14.58  ps=14.58   $ 100 fF in 40 ps
xp3p    out    zp     vdd    vdd    sky130_fd_pr__pfet_01v8      w=16   l=0.15       ad=4.64   as=4.64   pd=32.58  ps=32.58   $ 100 fF in 40 ps
xn3n    outb   zn     vss    vss    sky130_fd_pr__nfet_01v8      w=7    l=0.15       ad=2.03   as=2.03   pd=14.58  ps=14.58   $ 100 fF in 40 ps
xp3n    outb   zn     vdd    vdd    sky130_fd_pr__pfet_01v8      w=16   l=0.15       ad=4.64   as=4.64   pd=32.58  ps=32.58   $ 100 fF in 40 ps
xknp    outb   out    vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58    $ cross-coupled, 0.4 of the driver
xkpp    outb   out    vdd    vdd    sky130_fd_pr__pfet_01v8      w=2.25 l=0.15       ad=0.6525 as=0.6525 pd=5.08   ps=5.08    $ cross-coupled, 0.4 of the driver
xknn    out    outb   vss    vss    sky130_fd_pr__nfet_01v8      w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58    $ cross-coupled, 0.4 of the driver
xkpn    out    outb   vdd    vdd    sky130_fd_pr__pfet_01v8      w=2.25 l=0.15       ad=0.6525 as=0.6525 pd=5.08   ps=5.08    $ cross-coupled, 0.4 of the driver
cw_out  out    vss                  5f                                                                                   $ estimated wire load
cw_outb outb   vss                  5f                                                                                   $ estimated wire load

* ------------------------------------------------------------------------------
* Duty-cycle loop
* ------------------------------------------------------------------------------

* The reference sits about 4 mV below vdd/2, because the slower rising edge
* leaves the outputs' mean that far below their half-swing duty cycle.
xrsp    out    mean   vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=14                                             $ 100 kOhm, light on the outputs
xrsn    outb   mean   vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=14                                             $ 100 kOhm, light on the outputs
xrht    vdd    half   vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=14.12                                          $ xrhb plus the offset above
xrhb    half   vss    vss           sky130_fd_pr__res_xhigh_po   w=0.35 l=14                                             $ sees the same 0.9 V as xrsp
xcm     mean   vss                  sky130_fd_pr__cap_mim_m3_1   w=2    l=2                                              $ 8 fF, takes the edges off the mean
xch     half   vss                  sky130_fd_pr__cap_mim_m3_1   w=2    l=2                                              $ 8 fF, as on mean
xotail  otail  nref   vss    vss    sky130_fd_pr__nfet_01v8      w=0.5  l=4          ad=0.145  as=0.145  pd=1.58   ps=1.58    $ 1.8 uA, the loop rang at 7 uA
xom     bias   half   otail  vss    sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58    $ low threshold for an input at vdd/2
xoh     omir   mean   otail  vss    sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58    $ low threshold for an input at vdd/2
xomd    omir   omir   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=0.6  l=1          ad=0.174  as=0.174  pd=1.78   ps=1.78    $ sits near the bias node, small offset
xomo    bias   omir   vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=0.6  l=1          ad=0.174  as=0.174  pd=1.78   ps=1.78    $ sits near the bias node, small offset
xcb     bias   vss                  sky130_fd_pr__cap_mim_m3_1   w=9    l=9                                              $ 580 fF integrator

.ends cml2cmos
