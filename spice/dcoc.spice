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
xnbias   ib      ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     m=20 mult=20  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 uA diode, 0.2 V overdrive
xnpref   pref    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     m=1           ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5 uA into the pmos diode
xppref   pref    pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2     l=2     m=1           ad=0.58  as=0.58  pd=4.58  ps=4.58   $ pmos reference, 2.5 uA
xnrephi  clamph  ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 74 nA through the high replica
xpreplo  clampl  pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 57 nA through the low replica
xnthrlo  detlo   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=5.25  m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.2 uA, 2 % of the steering tail
xnthrhi  dethi   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=5.25  m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ 0.2 uA, 2 % of the steering tail

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------

* Taps at 0.8, 0.45 and 0.2 of vdd, 5 uA. The steering reference sits below
* mid-supply, so the integrator at the top of the operating band stays below
* the edge of the fine path's output cascode, near 1.15 V at ss_hot.
xrltop   vdd     vhigh   vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=18                                                        $ 72 kOhm
xrlhigh  vhigh   vref    vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=31.5                                                      $ 126 kOhm
xrllow   vref    vlow    vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=22.5                                                      $ 90 kOhm
xrlbot   vlow    vss     vss          sky130_fd_pr__res_xhigh_po  w=0.5  l=18                                                        $ 72 kOhm

* ------------------------------------------------------------------------------
* Sense filter
* ------------------------------------------------------------------------------

* Keep the sense resistors in the linear poly. The 2 kOhm/sq poly's squared
* voltage term overflowed in gmin stepping of the TIA loop bench.
xrsensep senp    filtp   vss          sky130_fd_pr__res_high_po   w=0.5  l=74                                                        $ 50 kOhm, keeps the slicer node free
xrsensen senn    filtn   vss          sky130_fd_pr__res_high_po   w=0.5  l=74                                                        $ 50 kOhm, keeps the slicer node free
xcsense  filtp   filtn                sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                                        $ 0.5 pF, pole near 1.4 MHz with the pairs' gates
cw_senp  senp    vss     10f                                                                                                         $ estimated wire load
cw_senn  senn    vss     10f                                                                                                         $ estimated wire load

* ------------------------------------------------------------------------------
* Error amplifier, fine path
* ------------------------------------------------------------------------------

* The fine path alone holds the settled loop, so its input offset is the
* slicer's residual: about 1.5 mV sigma under the kit's mismatch. The pair runs
* in weak inversion, and the fold sources and mirror are long devices of low
* gm against the pair's. Multi-finger devices carry mult equal to m, because
* the kit divides an instance's mismatch by sqrt(mult) and ignores m.
xfinet   fines   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 74 nA, sets the loop's unity gain
xfinep   foldp   filtp   fines   vss  sky130_fd_pr__nfet_01v8     w=8     l=8     m=2  mult=2   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 0.3 mV threshold sigma
xfinen   foldn   filtn   fines   vss  sky130_fd_pr__nfet_01v8     w=8     l=8     m=2  mult=2   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 0.3 mV threshold sigma

xnfold   pfold   ib      vss     vss  sky130_fd_pr__nfet_01v8     w=0.5   l=12    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 120 nA into the fold diode
xpfoldd1 pfold   pfold   pfoldm  vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode, copy of the fold sources
xpfoldd2 pfoldm  pfold   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ diode, copy of the fold sources
xpfp1    foldp   pfold   pfpm    vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 40 um stack, gm of 0.9 of the pair's
xpfp2    pfpm    pfold   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 40 um stack, 0.15 V overdrive
xpfn1    foldn   pfold   pfnm    vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 40 um stack, gm of 0.9 of the pair's
xpfn2    pfnm    pfold   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=20    m=6  mult=6   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 40 um stack, 0.15 V overdrive

* The fold cascodes take their gates from the pair's sources, so the fold
* nodes follow the input common mode and keep both the pair and the fold
* sources saturated from vdd - 0.16 to vdd - 0.05 V at every corner.
xcfp     mird    fines   foldp   vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.5   m=1           ad=5.8   as=5.8   pd=40.58 ps=40.58  $ weak inversion, small gate drop
xcfn     eaout   fines   foldn   vdd  sky130_fd_pr__pfet_01v8_lvt w=20    l=0.5   m=1           ad=5.8   as=5.8   pd=40.58 ps=40.58  $ weak inversion, small gate drop

xmird1   mird    mird    mird2   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 40 um stack, low gm
xmird2   mird2   mird    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ narrow, pole clear of the loop
xmiro1   eaout   mird    miro2   vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ 40 um stack, low gm
xmiro2   miro2   mird    vss     vss  sky130_fd_pr__nfet_01v8     w=0.5   l=20    m=1           ad=0.15  as=0.15  pd=1.58  ps=1.58   $ narrow, pole clear of the loop

* ------------------------------------------------------------------------------
* Error amplifier, coarse path
* ------------------------------------------------------------------------------

* A current comparator on each side trips when one side of the pair carries
* eight times the other, nUT ln 8 or about 70 mV at 27 C, where the
* fine path has saturated. It then switches a fixed 1.25 uA into the
* integrator, 37 mV/us on 34 pF. The switches sit at the integrator and stay
* off at any level of it.
xcoarset coarses ib      vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=2     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.16 uA tail
xcoarsep coarse1 filtp   coarses vss  sky130_fd_pr__nfet_01v8     w=1     l=2     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ high vgs keeps drain room at 1.85 V input
xcoarsen coarse2 filtn   coarses vss  sky130_fd_pr__nfet_01v8     w=1     l=2     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ high vgs keeps drain room at 1.85 V input
xcoarsd1 coarse1 coarse1 vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, low drop load
xcoarsd2 coarse2 coarse2 vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, low drop load

xupsrc   upnode  coarse1 vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ side 1 into the up comparator
xupsnk   upnode  ncopy   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1     m=8  mult=8   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ eight times side 2 against it
xdnsrc   dnnode  coarse1 vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     m=8  mult=8   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ eight times side 1 against side 2
xdnsnk   dnnode  ncopy   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1     m=1           ad=0.58  as=0.58  pd=4.58  ps=4.58   $ side 2 into the down comparator
xcopy2   ncopy   coarse2 vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ side 2 into the nmos diode
xncopyd  ncopy   ncopy   vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=1     m=1           ad=0.58  as=0.58  pd=4.58  ps=4.58   $ nmos diode of side 2

xupinvp  upoff   upnode  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long, little crossing current
xupinvn  upoff   upnode  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long, little crossing current
xdninvp  dnon    dnnode  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long, little crossing current
xdninvn  dnon    dnnode  vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long, little crossing current

xupboost upsw    pref    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.25 uA up
xupswtch eaout   upoff   upsw    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ gate at vdd when off
xdnboost dnsw    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=2     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 1.25 uA down
xdnswtch eaout   dnon    dnsw    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ gate at vss when off

* ------------------------------------------------------------------------------
* Output clamps
* ------------------------------------------------------------------------------

* Followers hold eaout between vlow and vhigh, just outside the steering
* range, so a railed loop does not wind up. Each runs at its replica's density,
* which leaves about 1 nA at the edges of the operating band at ss_hot.
xprephi  vhigh   clamph  clamph  vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of the high clamp
xpclamp  vss     clamph  eaout   vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 74 nA at vhigh
xnreplo  clampl  clampl  vlow    vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=1     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ replica of the low clamp
xnclamp  vdd     clampl  eaout   vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=1     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 57 nA at vlow

* ------------------------------------------------------------------------------
* Hold switch and integrator
* ------------------------------------------------------------------------------

xholdp   holdb   hold    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum inverter
xholdn   holdb   hold    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ minimum inverter
xswn     eaout   holdb   vcap    vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5   m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long channel, low leakage
xswp     eaout   hold    vcap    vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.5   m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ long channel, low leakage
xcint    vcap    vss                  sky130_fd_pr__cap_mim_m3_1  w=30   l=33   m=17                                                 $ 34 pF, unity gain under 160 kHz at ss_cold with the 28-unit sink

* ------------------------------------------------------------------------------
* Steering pair
* ------------------------------------------------------------------------------

* The pair splits a 10 uA tail, so the correction stops by itself at both ends.
* Keep the degeneration in the linear poly: the 2 kOhm/sq poly's voltage term
* lets gmin stepping settle on operating points with the pair's sources near
* 100 V.
xsteera  steera  vcap    steersa vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 5 uA a side
xsteerb  steerb  vref    steersb vss  sky130_fd_pr__nfet_01v8_lvt w=8     l=1     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ weak inversion, 5 uA a side
xrsteer  steersa steersb vss          sky130_fd_pr__res_high_po   w=0.5  l=40.5                                                      $ 27.7 kOhm, keeps the loop gain with the 28-unit sink
xtaila   steersa ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     m=2  mult=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA tail
xtailb   steersb ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     m=2  mult=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA tail
xloada   steera  steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 10 uA load
xloadb   steerb  steerb  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 10 uA load

* ------------------------------------------------------------------------------
* Correction current
* ------------------------------------------------------------------------------

* The 280 uA sink less the fixed 70 uA source corrects about -69 to +195 uA,
* and railed stays low at every corner over the 0 to 100 uA mean photocurrent
* with 52 uA of TIA offset either way, past the mismatch run's -36 to +18 uA.
* An 80 uA source let the model deck's operating point at tt settle with the
* loop at its bottom clamp and the TIA input at 0.39 V.
xcopya   sinkg   steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side a
xsinkd   sinkg   sinkg   vss     vss  sky130_fd_pr__nfet_01v8     w=0.6   l=1     m=1           ad=0.17  as=0.17  pd=1.78  ps=1.78   $ 0.3 V overdrive at full scale
xsink    icor    sinkg   vss     vss  sky130_fd_pr__nfet_01v8     w=0.6   l=1     m=28 mult=28  ad=0.17  as=0.17  pd=1.78  ps=1.78   $ 280 uA full scale, short for few fF on the TIA input
xcsink   sinkg   vss                  sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                                        $ 1 pF, keeps mirror noise out of the TIA
xnsource srcg    ib      vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=2     m=2  mult=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 5 uA into the source diode
xpsource srcg    srcg    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     m=1           ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.5 V overdrive, small source for its current
xsource  icor    srcg    vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=1     m=14 mult=14  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ fixed 70 uA under the sink, few fF on the TIA input
cw_icor  icor    vss     10f                                                                                                         $ estimated wire load

* ------------------------------------------------------------------------------
* Railed flag
* ------------------------------------------------------------------------------

* A side of the steering pair below its threshold pulls its detector low.
xdetlo   detlo   steera  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side a, low when the sink is off
xdethi   dethi   steerb  vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=8     l=2     m=1           ad=2.32  as=2.32  pd=16.58 ps=16.58  $ copy of side b, low at full scale
xnandp1  railn   detlo   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandp2  railn   dethi   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandn1  railn   detlo   nandm   vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xnandn2  nandm   dethi   vss     vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ minimum nand
xbuf1p   railb   railn   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ sharpens the slow detector edge
xbuf1n   railb   railn   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15  m=1           ad=0.12  as=0.12  pd=1.42  ps=1.42   $ sharpens the slow detector edge
xbuf2p   railed  railb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.68  l=0.15  m=1           ad=0.49  as=0.49  pd=3.94  ps=3.94   $ drives the sequencer line
xbuf2n   railed  railb   vss     vss  sky130_fd_pr__nfet_01v8     w=0.84  l=0.15  m=1           ad=0.24  as=0.24  pd=2.26  ps=2.26   $ drives the sequencer line

.ends dcoc
