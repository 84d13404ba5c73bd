* ------------------------------------------------------------------------------
* dcoc.spice    Offset-cancellation loop with held integrator
* ------------------------------------------------------------------------------

* The correction sinks more current at icor when senp sits above senn. In the
* lane senp is the last LA stage's outp, and more photocurrent raises it.

.subckt dcoc senp senn icor hold railed ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* unit nmos w=2 l=2 carries 2.5 uA
xnbias   ib      ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=20  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 uA diode, 0.2 V overdrive
xnpref   pref    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5 uA into the pmos diode
xppref   pref    pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    m=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ pmos reference, 2.5 uA
xnrephi  clamph  ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=5    m=1   ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 0.25 uA through the high replica
xpreplo  clampl  pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=5    m=1   ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 0.25 uA through the low replica
xnthrlo  detlo   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=5.25 m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.2 uA, 2 % of the steering tail
xnthrhi  dethi   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=5.25 m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.2 uA, 2 % of the steering tail

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------

* Taps at 0.8, 0.45 and 0.2 of vdd, 5 uA. The steering reference sits below
* mid-supply, so the integrator at the top of the operating band stays below
* the edge of its output cascode, near 1.1 V at ss_hot.
xrltop   vdd     vhigh   vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=18                                              $ 72 kOhm
xrlhigh  vhigh   vref    vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=31.5                                            $ 126 kOhm
xrllow   vref    vlow    vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=22.5                                            $ 90 kOhm
xrlbot   vlow    vss     vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=18                                              $ 72 kOhm

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* Each gate diode runs at 1/64 of its cascodes' density, which leaves about
* 0.15 V across the mirror below at every corner.
xncasp   vcasp   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.25 uA
xpcasp   vcasp   vcasp   vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    m=1   ad=0.15  as=0.15  pd=1.58  ps=1.58   $ pmos cascode gate
xpcasn   vcasn   pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=2    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.25 uA
xncasn   vcasn   vcasn   vss     vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=4    m=1   ad=0.15  as=0.15  pd=1.58  ps=1.58   $ nmos cascode gate

* ------------------------------------------------------------------------------
* Sense filter
* ------------------------------------------------------------------------------

xrsensep senp    filtp   vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=25                                              $ 100 kOhm, keeps the slicer node free
xrsensen senn    filtn   vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=25                                              $ 100 kOhm, keeps the slicer node free
xcsense  filtp   filtn                sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                              $ 0.5 pF, pole near 1.6 MHz
cw_senp  senp    vss     10f                                                                                               $ estimated wire load
cw_senn  senn    vss     10f                                                                                               $ estimated wire load

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* The 400 kOhm degeneration sets the integrator's time constant with the
* 34 pF below and keeps the pair linear over the LA's full output swing.
xeapos   eaup    filtp   easp    vss  sky130_fd_pr__nfet_01v8     w=1    l=3    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ high vgs keeps 0.2 V drain room at 1.85 V input
xeaneg   eadown  filtn   easn    vss  sky130_fd_pr__nfet_01v8     w=1    l=3    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ high vgs keeps 0.2 V drain room at 1.85 V input
xrdegen  easp    easn    vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=100                                             $ 400 kOhm, 1 uS with the mirrors below
xeatailp easp    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5 uA tail
xeatailn easn    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=1   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5 uA tail

xealup   eaupg   eaup    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    m=2   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ weak inversion, low drop load
xealupc  eaup    vcasp   eaupg   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    m=2   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches the copies' drain
xealdn   eadng   eadown  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    m=2   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ weak inversion, low drop load
xealdnc  eadown  vcasp   eadng   vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    m=2   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches the copies' drain

xeasrc   easrcc  eaup    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    m=1   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ half scale, sources into the integrator
xeasrcc  eaout   vcasp   easrcc  vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ cascode for integrator gain
xeacopy  eacopyc eadown  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=16   l=2    m=1   ad=4.64  as=4.64  pd=32.58 ps=32.58  $ half scale copy
xeacopyc eamir   vcasp   eacopyc vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches the source cascode
xeamirc  eamir   vcasn   eamirs  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches the sink cascode
xeamir   eamirs  eamir   vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2    m=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit mirror
xeasnk   easnkc  eamir   vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2    m=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit mirror, sinks from the integrator
xeasnkc  eaout   vcasn   easnkc  vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ cascode for integrator gain

* ------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------

* Followers hold eaout between vlow and vhigh, just outside the steering
* range, so a railed loop does not wind up. Each runs at its replica's density.
xprephi  vhigh   clamph  clamph  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of the high clamp
xpclamp  vss     clamph  eaout   vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.25 uA at vhigh
xnreplo  clampl  clampl  vlow    vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of the low clamp
xnclamp  vdd     clampl  eaout   vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.25 uA at vlow

* ------------------------------------------------------------------------------
* Hold switch and integrator
* ------------------------------------------------------------------------------

xholdp   holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum inverter
xholdn   holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ minimum inverter
xswn     eaout   holdb   vcap    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long channel, low leakage
xswp     eaout   hold    vcap    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long channel, low leakage
xcint    vcap    vss                  sky130_fd_pr__cap_mim_m3_1  w=30   l=33   m=17                                       $ 34 pF, unity gain under 185 kHz at ss_cold with the 28-unit sink

* ------------------------------------------------------------------------------
* Steering pair
* ------------------------------------------------------------------------------

* The pair splits a 10 uA tail, so the correction stops by itself at both ends.
xsteera  steera  vcap    steersa vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 5 uA a side
xsteerb  steerb  vref    steersb vss  sky130_fd_pr__nfet_01v8_lvt w=8    l=1    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 5 uA a side
xrsteer  steersa steersb vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=6                                               $ 24 kOhm, keeps the loop gain with the 17-unit sink
xtaila   steersa ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA tail
xtailb   steersb ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA tail
xloada   steera  steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 10 uA load
xloadb   steerb  steerb  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 10 uA load

* ------------------------------------------------------------------------------
* Correction current
* ------------------------------------------------------------------------------

* The 280 uA sink less the fixed 70 uA source corrects about -69 to +195 uA,
* and railed stays low at every corner over the 0 to 100 uA mean photocurrent
* with 52 uA of TIA offset either way, past the mismatch run's -36 to +18 uA.
* An 80 uA source let the model deck's operating point at tt settle with the
* loop at its bottom clamp and the TIA input at 0.39 V.
xcopya   sinkg   steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side a
xsinkd   sinkg   sinkg   vss     vss  sky130_fd_pr__nfet_01v8     w=0.6  l=1    m=1   ad=0.17  as=0.17  pd=1.78  ps=1.78   $ 0.3 V overdrive at full scale
xsink    icor    sinkg   vss     vss  sky130_fd_pr__nfet_01v8     w=0.6  l=1    m=28  ad=0.17  as=0.17  pd=1.78  ps=1.78   $ 280 uA full scale, short for few fF on the TIA input
xcsink   sinkg   vss                  sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                              $ 1 pF, keeps mirror noise out of the TIA
xnsource srcg    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2    l=2    m=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA into the source diode
xpsource srcg    srcg    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    m=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.5 V overdrive, small source for its current
xsource  icor    srcg    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    m=14  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ fixed 70 uA under the sink, few fF on the TIA input
cw_icor  icor    vss     10f                                                                                               $ estimated wire load

* ------------------------------------------------------------------------------
* Railed flag
* ------------------------------------------------------------------------------

* A side of the steering pair below its threshold pulls its detector low.
xdetlo   detlo   steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side a, low when the sink is off
xdethi   dethi   steerb  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8    l=2    m=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side b, low at full scale
xnandp1  railn   detlo   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandp2  railn   dethi   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandn1  railn   detlo   nandm   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandn2  nandm   dethi   vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xbuf1p   railb   railn   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ sharpens the slow detector edge
xbuf1n   railb   railn   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 m=1   ad=0.12  as=0.12  pd=1.42  ps=1.42   $ sharpens the slow detector edge
xbuf2p   railed  railb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 m=1   ad=0.49  as=0.49  pd=3.94  ps=3.94   $ drives the sequencer line
xbuf2n   railed  railb   vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 m=1   ad=0.24  as=0.24  pd=2.26  ps=2.26   $ drives the sequencer line

.ends dcoc
