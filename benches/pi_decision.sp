pi_decision: comparator decision instant over codes and trims through pi, cml2cmos and loaded samplers
* ------------------------------------------------------------------------------
* pi_decision.sp    Sampler decision instants, skew, duty cycle and trim shift
* ------------------------------------------------------------------------------

* The model runs this deck's text behind its own header, so it needs nothing
* but {vdd} and the cells.
.option klu

* ------------------------------------------------------------------------------
* Supplies, bias and bench clocks
* ------------------------------------------------------------------------------

vdd      vdd      0      {vdd}
vss      vss      0      0
iref     vdd      iref   50u                                 $ bench reference current
xbias    iref     vdd    vdd    vdd    vdd    ib_pi  vdd vss  bias

* I rises through zero at 1 ns and every ns after, Q 250 ps later, 60 ps 20-80 %.
* PWL legs rather than the behavioural legs of benches/fixtures/clocks.spice: with
* those, ss_hot stopped on a time step too small where a code line switched.
vip      sip      vdd    pwl(0 -0.25 1000p -0.25 1050p -0.05 1450p -0.05 1550p -0.45 1950p -0.45 2050p -0.05 r=1050p)
vin      sin      vdd    pwl(0 -0.25 1000p -0.25 1050p -0.45 1450p -0.45 1550p -0.05 1950p -0.05 2050p -0.45 r=1050p)
vqp      sqp      vdd    pwl(0 -0.25 1250p -0.25 1300p -0.05 1700p -0.05 1800p -0.45 2200p -0.45 2300p -0.05 r=1300p)
vqn      sqn      vdd    pwl(0 -0.25 1250p -0.25 1300p -0.45 1700p -0.45 1800p -0.05 2200p -0.05 2300p -0.45 r=1300p)
rip      sip      ckip   50                                  $ bench source impedance
rin      sin      ckin   50                                  $ bench source impedance
rqp      sqp      ckqp   50                                  $ bench source impedance
rqn      sqn      ckqn   50                                  $ bench source impedance

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* Code 62 through the start-up until 20.6 ns, then 63, 0, 1 .. 63, each for
* 2 ns. Lines as written by tabrec.pi_code.line_sources(codes, 20.6e-9, 2e-9,
* 50e-12), each with a series source that the control section steps from code
* 63 to the held codes after 150.6 ns.
vsigni   signi_drive 0 pwl(0.0000n {vdd} 54.5750n {vdd} 54.6250n 0 118.5750n 0 118.6250n {vdd})
vhsigni  signi_held signi_drive dc 0
xrsigni  signi_held signi 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vsignq   signq_drive 0 pwl(0.0000n 0 22.5750n 0 22.6250n {vdd} 86.5750n {vdd} 86.6250n 0)
vhsignq  signq_held signq_drive dc 0
xrsignq  signq_held signq 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw1      w1_drive 0 pwl(0.0000n {vdd} 22.5750n {vdd} 22.6250n 0 24.5750n 0 24.6250n {vdd} 86.5750n {vdd} 86.6250n 0 88.5750n 0 88.6250n {vdd})
vhw1     w1_held w1_drive dc 0
xrw1     w1_held w1 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw2      w2_drive 0 pwl(0.0000n {vdd} 20.5750n {vdd} 20.6250n 0 26.5750n 0 26.6250n {vdd} 84.5750n {vdd} 84.6250n 0 90.5750n 0 90.6250n {vdd} 148.5750n {vdd} 148.6250n 0)
vhw2     w2_held w2_drive dc 0
xrw2     w2_held w2 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw3      w3_drive 0 pwl(0.0000n 0 28.5750n 0 28.6250n {vdd} 82.5750n {vdd} 82.6250n 0 92.5750n 0 92.6250n {vdd} 146.5750n {vdd} 146.6250n 0)
vhw3     w3_held w3_drive dc 0
xrw3     w3_held w3 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw4      w4_drive 0 pwl(0.0000n 0 30.5750n 0 30.6250n {vdd} 80.5750n {vdd} 80.6250n 0 94.5750n 0 94.6250n {vdd} 144.5750n {vdd} 144.6250n 0)
vhw4     w4_held w4_drive dc 0
xrw4     w4_held w4 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw5      w5_drive 0 pwl(0.0000n 0 32.5750n 0 32.6250n {vdd} 78.5750n {vdd} 78.6250n 0 96.5750n 0 96.6250n {vdd} 142.5750n {vdd} 142.6250n 0)
vhw5     w5_held w5_drive dc 0
xrw5     w5_held w5 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw6      w6_drive 0 pwl(0.0000n 0 34.5750n 0 34.6250n {vdd} 76.5750n {vdd} 76.6250n 0 98.5750n 0 98.6250n {vdd} 140.5750n {vdd} 140.6250n 0)
vhw6     w6_held w6_drive dc 0
xrw6     w6_held w6 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw7      w7_drive 0 pwl(0.0000n 0 36.5750n 0 36.6250n {vdd} 74.5750n {vdd} 74.6250n 0 100.5750n 0 100.6250n {vdd} 138.5750n {vdd} 138.6250n 0)
vhw7     w7_held w7_drive dc 0
xrw7     w7_held w7 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw8      w8_drive 0 pwl(0.0000n 0 38.5750n 0 38.6250n {vdd} 72.5750n {vdd} 72.6250n 0 102.5750n 0 102.6250n {vdd} 136.5750n {vdd} 136.6250n 0)
vhw8     w8_held w8_drive dc 0
xrw8     w8_held w8 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw9      w9_drive 0 pwl(0.0000n 0 40.5750n 0 40.6250n {vdd} 70.5750n {vdd} 70.6250n 0 104.5750n 0 104.6250n {vdd} 134.5750n {vdd} 134.6250n 0)
vhw9     w9_held w9_drive dc 0
xrw9     w9_held w9 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw10     w10_drive 0 pwl(0.0000n 0 42.5750n 0 42.6250n {vdd} 68.5750n {vdd} 68.6250n 0 106.5750n 0 106.6250n {vdd} 132.5750n {vdd} 132.6250n 0)
vhw10    w10_held w10_drive dc 0
xrw10    w10_held w10 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw11     w11_drive 0 pwl(0.0000n 0 44.5750n 0 44.6250n {vdd} 66.5750n {vdd} 66.6250n 0 108.5750n 0 108.6250n {vdd} 130.5750n {vdd} 130.6250n 0)
vhw11    w11_held w11_drive dc 0
xrw11    w11_held w11 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw12     w12_drive 0 pwl(0.0000n 0 46.5750n 0 46.6250n {vdd} 64.5750n {vdd} 64.6250n 0 110.5750n 0 110.6250n {vdd} 128.5750n {vdd} 128.6250n 0)
vhw12    w12_held w12_drive dc 0
xrw12    w12_held w12 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw13     w13_drive 0 pwl(0.0000n 0 48.5750n 0 48.6250n {vdd} 62.5750n {vdd} 62.6250n 0 112.5750n 0 112.6250n {vdd} 126.5750n {vdd} 126.6250n 0)
vhw13    w13_held w13_drive dc 0
xrw13    w13_held w13 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw14     w14_drive 0 pwl(0.0000n 0 50.5750n 0 50.6250n {vdd} 60.5750n {vdd} 60.6250n 0 114.5750n 0 114.6250n {vdd} 124.5750n {vdd} 124.6250n 0)
vhw14    w14_held w14_drive dc 0
xrw14    w14_held w14 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw15     w15_drive 0 pwl(0.0000n 0 52.5750n 0 52.6250n {vdd} 58.5750n {vdd} 58.6250n 0 116.5750n 0 116.6250n {vdd} 122.5750n {vdd} 122.6250n 0)
vhw15    w15_held w15_drive dc 0
xrw15    w15_held w15 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw16     w16_drive 0 pwl(0.0000n 0 54.5750n 0 54.6250n {vdd} 56.5750n {vdd} 56.6250n 0 118.5750n 0 118.6250n {vdd} 120.5750n {vdd} 120.6250n 0)
vhw16    w16_held w16_drive dc 0
xrw16    w16_held w16 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive

* ------------------------------------------------------------------------------
* Interpolator and clock buffers
* ------------------------------------------------------------------------------

xpi      ckip ckin ckqp ckqn signi signq
+        w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+        oip oin oqp oqn ib_pi vdd vss                              pi
xcki     oip  oin  ck0  ck180  vdd vss                              cml2cmos
xckq     oqp  oqn  ck90 ck270  vdd vss                              cml2cmos

* ------------------------------------------------------------------------------
* Samplers and their inputs
* ------------------------------------------------------------------------------

* Each sampler has its own 400 mV pp input at the LA output level, through the
* last LA stage's 330 Ohm loads. Each leg ramps in 20 ps from the level on its
* from line to the level on its to line, starting at the time (ns) on its start
* line. The script sets the three lines before each step, so a step lands where
* it is asked for and not at the solver's next time point.
vstart_d0    start_d0    0  dc 0
vfrom_d0     from_d0     0  dc -0.2
vto_d0       to_d0       0  dc -0.2
bp_d0      dp_d0     0  v = {vdd-0.1} + 0.5 * (v(from_d0) + (v(to_d0) - v(from_d0)) * min(1, max(0, (time - v(start_d0) * 1n) / 20p)))
bn_d0      dn_d0     0  v = {vdd-0.1} - 0.5 * (v(from_d0) + (v(to_d0) - v(from_d0)) * min(1, max(0, (time - v(start_d0) * 1n) / 20p)))
vstart_e90   start_e90   0  dc 0
vfrom_e90    from_e90    0  dc -0.2
vto_e90      to_e90      0  dc -0.2
bp_e90     dp_e90    0  v = {vdd-0.1} + 0.5 * (v(from_e90) + (v(to_e90) - v(from_e90)) * min(1, max(0, (time - v(start_e90) * 1n) / 20p)))
bn_e90     dn_e90    0  v = {vdd-0.1} - 0.5 * (v(from_e90) + (v(to_e90) - v(from_e90)) * min(1, max(0, (time - v(start_e90) * 1n) / 20p)))
vstart_d180  start_d180  0  dc 0
vfrom_d180   from_d180   0  dc -0.2
vto_d180     to_d180     0  dc -0.2
bp_d180    dp_d180   0  v = {vdd-0.1} + 0.5 * (v(from_d180) + (v(to_d180) - v(from_d180)) * min(1, max(0, (time - v(start_d180) * 1n) / 20p)))
bn_d180    dn_d180   0  v = {vdd-0.1} - 0.5 * (v(from_d180) + (v(to_d180) - v(from_d180)) * min(1, max(0, (time - v(start_d180) * 1n) / 20p)))
vstart_e270  start_e270  0  dc 0
vfrom_e270   from_e270   0  dc -0.2
vto_e270     to_e270     0  dc -0.2
bp_e270    dp_e270   0  v = {vdd-0.1} + 0.5 * (v(from_e270) + (v(to_e270) - v(from_e270)) * min(1, max(0, (time - v(start_e270) * 1n) / 20p)))
bn_e270    dn_e270   0  v = {vdd-0.1} - 0.5 * (v(from_e270) + (v(to_e270) - v(from_e270)) * min(1, max(0, (time - v(start_e270) * 1n) / 20p)))
xrp_d0   dp_d0    inp_d0   0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrn_d0   dn_d0    inn_d0   0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrp_e90  dp_e90   inp_e90  0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrn_e90  dn_e90   inn_e90  0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrp_d180 dp_d180  inp_d180 0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrn_d180 dn_d180  inn_d180 0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrp_e270 dp_e270  inp_e270 0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrn_e270 dn_e270  inn_e270 0    sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
cw_inp_d0   inp_d0   vss 15f                                 $ estimated wire load, slicer bus
cw_inn_d0   inn_d0   vss 15f                                 $ estimated wire load, slicer bus
cw_inp_e90  inp_e90  vss 15f                                 $ estimated wire load, slicer bus
cw_inn_e90  inn_e90  vss 15f                                 $ estimated wire load, slicer bus
cw_inp_d180 inp_d180 vss 15f                                 $ estimated wire load, slicer bus
cw_inn_d180 inn_d180 vss 15f                                 $ estimated wire load, slicer bus
cw_inp_e270 inp_e270 vss 15f                                 $ estimated wire load, slicer bus
cw_inn_e270 inn_e270 vss 15f                                 $ estimated wire load, slicer bus

* trim lines, shared by the four samplers, each through its own 1 kOhm
vt0      ts0      0      dc 0
vt1      ts1      0      dc 0
vt2      ts2      0      dc 0
vt3      ts3      0      dc 0
vt4      ts4      0      dc 0
vt5      ts5      0      dc 0
xrt0_d0  ts0     t0_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt1_d0  ts1     t1_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt2_d0  ts2     t2_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt3_d0  ts3     t3_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt4_d0  ts4     t4_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt5_d0  ts5     t5_d0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt0_e90  ts0     t0_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt1_e90  ts1     t1_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt2_e90  ts2     t2_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt3_e90  ts3     t3_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt4_e90  ts4     t4_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt5_e90  ts5     t5_e90  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt0_d180  ts0     t0_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt1_d180  ts1     t1_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt2_d180  ts2     t2_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt3_d180  ts3     t3_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt4_d180  ts4     t4_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt5_d180  ts5     t5_d180  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt0_e270  ts0     t0_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt1_e270  ts1     t1_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt2_e270  ts2     t2_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt3_e270  ts3     t3_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt4_e270  ts4     t4_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive
xrt5_e270  ts5     t5_e270  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0      $ 1 kOhm logic drive

xd0      inp_d0   inn_d0   ck0   q_d0   qb_d0   t0_d0 t1_d0 t2_d0 t3_d0 t4_d0 t5_d0           vdd vss strongarm
xe90     inp_e90  inn_e90  ck90  q_e90  qb_e90  t0_e90 t1_e90 t2_e90 t3_e90 t4_e90 t5_e90     vdd vss strongarm
xd180    inp_d180 inn_d180 ck180 q_d180 qb_d180 t0_d180 t1_d180 t2_d180 t3_d180 t4_d180 t5_d180 vdd vss strongarm
xe270    inp_e270 inn_e270 ck270 q_e270 qb_e270 t0_e270 t1_e270 t2_e270 t3_e270 t4_e270 t5_e270 vdd vss strongarm
cw_q_d0   q_d0    vss    5f                                  $ estimated wire load, sampler to demux
cw_q_e90  q_e90   vss    5f                                  $ estimated wire load, sampler to demux
cw_q_d180 q_d180  vss    5f                                  $ estimated wire load, sampler to demux
cw_q_e270 q_e270  vss    5f                                  $ estimated wire load, sampler to demux

* ------------------------------------------------------------------------------
* Flip-flop clock loads
* ------------------------------------------------------------------------------

* Flip-flop clock pins as in lane.spice and demux14.spice: every phase clocks
* one shift register and load (5) and another stream's retime, frame and word
* stages (6), and ck0 the divider (4), against four idle flip-flops on each
* other phase. Each group is one instance with its data held, which leaves its
* clock-pin load unchanged.
xff0     vss      ck0    ff0    vdd    vss    dff  m=15
xff90    vss      ck90   ff90   vdd    vss    dff  m=15
xff180   vss      ck180  ff180  vdd    vss    dff  m=15
xff270   vss      ck270  ff270  vdd    vss    dff  m=15

cw_ck0   ck0      vss    15f                                 $ estimated wire load, clock route
cw_ck90  ck90     vss    15f                                 $ estimated wire load, clock route
cw_ck180 ck180    vss    15f                                 $ estimated wire load, clock route
cw_ck270 ck270    vss    15f                                 $ estimated wire load, clock route

.control
set num_threads=1
save vdd ckip ckin ck0 ck90 ck180 ck270 q_d0 q_e90 q_d180 q_e270 xcki.bias xckq.bias
+    inp_d0 inn_d0 inp_e90 inn_e90 inp_d180 inn_d180 inp_e270 inn_e270

set samplers = ( d0 e90 d180 e270 )
set clocks   = ( ck0 ck90 ck180 ck270 )

* A failed measure keeps its old value, so every measure starts from -1 and a
* result still below 0 counts as missing, which fails every figure.
let missing = 0

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* The sweep is open-loop: 2 ns a code is a tenth of the duty-cycle loop's
* settling, so it finds each code's errors quickly but not settled ones.
stop when time > 150.7e-9
tran 20p 259n

let high  = v(vdd)[0]
let vh    = high / 2
let bench = v(ckip) - v(ckin)

* Index k from 1 holds codes[k] from 20.6 + 2 (k - 1) ns. For each clock a first
* look from 0.95 ns in finds the edge roughly, and the edge read is the first after
* a window half a period before it, 0.9 to 1.9 ns into the code. Each clock's phase
* is taken after the bench I clock's last rising zero. Codes 0 .. 63 are indices
* 2 .. 65.
let edge_phase = vector(4 * 64) * 0
let code = 0
while code lt 64
  let start = 20.6e-9 + (code + 1) * 2e-9
  let k = 0
  while k lt 4
    let k1 = k + 1
    set clock = $clocks[$&k1]
    let window = start + 0.95e-9
    let rough = -1
    meas tran rough when v($clock)=vh rise=1 from=window
    let fraction = rough * 1e9 - floor(rough * 1e9) + 0.5
    let window = start + 0.4e-9 + (fraction - floor(fraction)) * 1e-9
    let edge = -1
    meas tran edge when v($clock)=vh rise=1 from=window
    let search = edge - 1.05e-9
    let reference = -1
    meas tran reference when bench=0 rise=last from=search to=edge
    let missing = missing + (rough lt 0) + (edge lt 0) + (reference lt 0)
    let edge_phase[64 * k + code] = (edge - reference) * 1e12
    let k = k + 1
  end
  let code = code + 1
end

* ------------------------------------------------------------------------------
* Held codes
* ------------------------------------------------------------------------------

* The code worst for skew and the code worst for duty-cycle error in the sweep,
* or the next worst if they are one code, are each held with the loops closed.
* The samplers' offsets shift every code's errors alike and are not known yet,
* so the clock edges alone choose.
let clock_e90  = edge_phase[64,127]  - edge_phase[0,63] - 250
let clock_e90  = clock_e90 - 1000 * floor(clock_e90 / 1000 + 0.5)
let clock_d180 = edge_phase[128,191] - edge_phase[0,63] - 500
let clock_d180 = clock_d180 - 1000 * floor(clock_d180 / 1000 + 0.5)
let clock_e270 = edge_phase[192,255] - edge_phase[0,63] - 750
let clock_e270 = clock_e270 - 1000 * floor(clock_e270 / 1000 + 0.5)
let skew_of_code = abs(clock_e90)
let duty_of_code = abs(clock_d180)
let code = 0
while code lt 64
  let skew_of_code[code] = max(abs(clock_e90[code]), abs(clock_e270[code] - clock_d180[code]))
  let duty_of_code[code] = max(abs(clock_d180[code]), abs(clock_e270[code] - clock_e90[code]))
  let code = code + 1
end
let worst_skew = 0
let worst_duty = 0
let code = 1
while code lt 64
  if skew_of_code[code] gt skew_of_code[worst_skew]
    let worst_skew = code
  end
  if duty_of_code[code] gt duty_of_code[worst_duty]
    let worst_duty = code
  end
  let code = code + 1
end
if worst_duty eq worst_skew
  let worst_duty = (worst_skew eq 0)
  let code = 0
  while code lt 64
    let worse = max(skew_of_code[code], duty_of_code[code]) gt max(skew_of_code[worst_duty], duty_of_code[worst_duty])
    if worse * (code ne worst_skew) gt 0
      let worst_duty = code
    end
    let code = code + 1
  end
end
let held = vector(2)
let held[0] = worst_skew
let held[1] = worst_duty

* The first held code from 150.6 ns carries the decision search and is read 60
* ns in, the second from 222.6 ns is read 34 ns in. Each is read again 15 and 7
* ns earlier, and a drift between the two readings fails the figures. The search
* sets the first one's length. The second one's step kicks the duty-cycle loops,
* and the kick decays with about 5 ns at ss_cold.
let held_from  = vector(2)
let held_from[0] = 150.6e-9
let held_from[1] = 222.6e-9
let held_read  = vector(2)
let held_read[0] = 60e-9
let held_read[1] = 34e-9
let held_early = vector(2)
let held_early[0] = 45e-9
let held_early[1] = 27e-9
let delta_rise = vector(16) * 0
let delta_fall = vector(16) * 0
let unbracketed = 0

let h = 0
while h lt 2
  if h gt 0
    delete all
    let stop_time = held_from[h]
    stop when time > $&stop_time
    resume
  end

  * Step the lines from code 63's levels (signi high, signq low, w1 only) to the
  * held code's.
  let held_code = held[h]
  let quadrant = floor(held_code / 16)
  let count = held_code - 16 * quadrant
  if quadrant - 2 * floor(quadrant / 2) gt 0
    let count = 16 - count
  end
  let shift = ((held_code lt 16) + (held_code ge 48) - 1) * high
  alter vhsigni dc = $&shift
  let shift = (held_code lt 32) * high
  alter vhsignq dc = $&shift
  let segment = 1
  while segment le 16
    let shift = ((count ge segment) - (segment eq 1)) * high
    alter vhw$&segment dc = $&shift
    let segment = segment + 1
  end

  if h eq 0
    * ------------------------------------------------------------------------------
    * Decision search
    * ------------------------------------------------------------------------------

    * The decision instant is the zero crossing of a 400 mV step at the sampler's
    * pins for which the decision flips, taken after the sampler clock's crossing
    * of vdd/2 in the same cycle. Each sampler gets one rising step in one cycle and
    * one falling step in the next, and each direction is bisected over seven
    * rounds from -30 .. 130 ps. The mean of the two directions leaves out the
    * offset that the schematic's trim codes add. Trim codes 0, -32, -1 and +31
    * follow one another, with one cycle to set each, all at the first held code.
    * Step times come from its clocks 6 to 8 ns after it is set, and every result
    * uses the crossings of its own cycle.
    delete all
    stop when time > 158.8e-9
    resume
    let bench = v(ckip) - v(ckin)
    let window = 156.6e-9
    let edge = -1
    meas tran edge when v(ck0)=vh rise=1 from=window
    let search = edge - 1.05e-9
    let reference = -1
    meas tran reference when bench=0 rise=last from=search to=edge
    let missing = missing + (edge lt 0) + (reference lt 0)
    let anchor = edge - reference
    let spacing = vector(4) * 0
    let k = 1
    while k lt 4
      let k1 = k + 1
      set clock = $clocks[$&k1]
      let later = -1
      meas tran later when v($clock)=vh rise=1 from=edge
      let missing = missing + (later lt 0)
      let spacing[k] = later - edge - k * 250e-12
      let k = k + 1
    end

    compose trimbits  values 0 0 0 0 0 0  0 0 0 0 0 1  1 1 1 1 1 1  1 1 1 1 1 0
    compose kinds values 0 1 2 1 2 1 2 1 2 1 2 1 2 1 2  0 1 2 1 2 1 2 1 2 1 2 1 2 1 2
    +                    0 1 2 1 2 1 2 1 2 1 2 1 2 1 2  0 1 2 1 2 1 2 1 2 1 2 1 2 1 2  0
    let lag = unitvec(4) * 18e-12
    let commanded = vector(4) * 0
    let first = 160
    let block = -1
    let previous = 0

    let step = 0
    while step lt length(kinds)
      let cycle = first + step
      let kind = kinds[step]

      if kind eq 0
        * set the next block's trim code while the search pauses for a cycle
        let stop_time = cycle * 1e-9 + anchor + 600e-12
        delete all
        stop when time > $&stop_time
        resume
      else
        * set each sampler's next step 300 ps before its clock, after its last step
        let k = 0
        while k lt 4
          let k1 = k + 1
          set sampler = $samplers[$&k1]
          if kind eq 1
            let target = (lo_rise[k] + hi_rise[k]) / 2
          else
            let target = (lo_fall[k] + hi_fall[k]) / 2
          end
          let predicted = cycle * 1e-9 + anchor + k * 250e-12 + spacing[k]
          let stop_time = predicted - 300e-12
          delete all
          stop when time > $&stop_time
          resume
          let step_start = predicted + target - lag[k]
          let commanded[k] = step_start - predicted
          let step_ns = step_start * 1e9
          alter vstart_$sampler dc = $&step_ns
          if kind eq 1
            alter vfrom_$sampler dc = -0.2
            alter vto_$sampler dc = 0.2
          else
            alter vfrom_$sampler dc = 0.2
            alter vto_$sampler dc = -0.2
          end
          let k = k + 1
        end
      end

      * results of the cycle before, now past every sampler's decision
      if previous gt 0
        let past = cycle - 1
        let k = 0
        while k lt 4
          let k1 = k + 1
          set sampler = $samplers[$&k1]
          set clock = $clocks[$&k1]
          let predicted = past * 1e-9 + anchor + k * 250e-12 + spacing[k]
          let early = predicted - 200e-12
          let late = predicted + 250e-12
          let read = predicted + 480e-12
          let crossing = -1
          let zero = -1
          let decided = -1
          meas tran crossing when v($clock)=vh rise=1 from=early to=late
          meas tran zero when v(inp_$sampler)=v(inn_$sampler) cross=1 from=early to=late
          meas tran decided find v(q_$sampler) at=read
          let missing = missing + (crossing lt 0) + (zero lt 0) + (decided lt -0.5)
          let offset = zero - crossing
          let lag[k] = offset - last_commanded[k]
          let one = decided gt vh
          if previous eq 1
            if one gt 0
              let lo_rise[k] = max(lo_rise[k], offset)
              let found_early_rise[k] = 1
            else
              let hi_rise[k] = min(hi_rise[k], offset)
              let found_late_rise[k] = 1
            end
          else
            if one gt 0
              let hi_fall[k] = min(hi_fall[k], offset)
              let found_late_fall[k] = 1
            else
              let lo_fall[k] = max(lo_fall[k], offset)
              let found_early_fall[k] = 1
            end
          end
          let k = k + 1
        end
      end

      if kind eq 0
        * close the block before, then open the next one
        if block ge 0
          let k = 0
          while k lt 4
            let slot = 4 * block + k
            let delta_rise[slot] = (lo_rise[k] + hi_rise[k]) / 2
            let delta_fall[slot] = (lo_fall[k] + hi_fall[k]) / 2
            let found = found_early_rise[k] * found_late_rise[k] * found_early_fall[k] * found_late_fall[k]
            let unbracketed = unbracketed + (found lt 1)
            let k = k + 1
          end
        end
        let block = block + 1
        if block lt 4
          let bit = 0
          while bit lt 6
            let level = trimbits[6 * block + bit] * high
            alter vt$&bit dc = $&level
            let bit = bit + 1
          end
          let lo_rise = unitvec(4) * -30e-12
          let hi_rise = unitvec(4) * 130e-12
          let lo_fall = unitvec(4) * -30e-12
          let hi_fall = unitvec(4) * 130e-12
          let found_early_rise = vector(4) * 0
          let found_late_rise  = vector(4) * 0
          let found_early_fall = vector(4) * 0
          let found_late_fall  = vector(4) * 0
        end
      end

      let last_commanded = commanded
      let previous = kind
      let step = step + 1
    end
  end
  let h = h + 1
end

delete all
resume

* ------------------------------------------------------------------------------
* Decision instants
* ------------------------------------------------------------------------------

let bench = v(ckip) - v(ckin)
let delta = (delta_rise + delta_fall) / 2
let phase = edge_phase
let slot = 0
while slot lt 4 * 64
  let phase[slot] = edge_phase[slot] + delta[floor(slot / 64)] * 1e12
  let slot = slot + 1
end

* Each held code's four clocks, from the first ck0 edge after each reading time,
* against the bench I clock's last rising zero before it
let held_phase = vector(8)
let held_drift = vector(2)
let h = 0
while h lt 2
  let reading = 0
  while reading lt 2
    if reading eq 0
      let window = held_from[h] + held_early[h]
    else
      let window = held_from[h] + held_read[h]
    end
    let edge = -1
    meas tran edge when v(ck0)=vh rise=1 from=window
    let search = edge - 1.05e-9
    let reference = -1
    meas tran reference when bench=0 rise=last from=search to=edge
    let missing = missing + (edge lt 0) + (reference lt 0)
    let found = vector(4)
    let found[0] = (edge - reference + delta[0]) * 1e12
    let k = 1
    while k lt 4
      let k1 = k + 1
      set clock = $clocks[$&k1]
      let window = edge + k * 250e-12 - 125e-12
      let later = -1
      meas tran later when v($clock)=vh rise=1 from=window
      let missing = missing + (later lt 0)
      let found[k] = (later - reference + delta[k]) * 1e12
      let k = k + 1
    end
    if reading eq 0
      let before = found
    end
    let reading = reading + 1
  end
  let moved = found - before
  let held_drift[h] = vecmax(abs(moved - moved[0]))
  let k = 0
  while k lt 4
    let held_phase[4 * h + k] = found[k]
    let k = k + 1
  end
  let h = h + 1
end

* ------------------------------------------------------------------------------
* Skew, duty cycle, trim shift and INL
* ------------------------------------------------------------------------------

* Against D0 + 250, 500 and 750 ps. Skew is the quadrature error of each clock
* pair, duty-cycle error the spacing of each pair's true and complement. The sweep
* gives each code's errors, the means and the INL; the held codes give the skew
* and duty-cycle figures.
let error_e90  = phase[64,127]  - phase[0,63] - 250
let error_e90  = error_e90 - 1000 * floor(error_e90 / 1000 + 0.5)
let error_d180 = phase[128,191] - phase[0,63] - 500
let error_d180 = error_d180 - 1000 * floor(error_d180 / 1000 + 0.5)
let error_e270 = phase[192,255] - phase[0,63] - 750
let error_e270 = error_e270 - 1000 * floor(error_e270 / 1000 + 0.5)
let skew_e90_ps  = mean(error_e90)
let skew_d180_ps = mean(error_d180)
let skew_e270_ps = mean(error_e270)
let sweep_skew_ps = max(vecmax(abs(error_e90)), vecmax(abs(error_e270 - error_d180)))
let sweep_dcd_ps  = max(vecmax(abs(error_d180)), vecmax(abs(error_e270 - error_e90)))

let held_e90  = vector(2)
let held_d180 = vector(2)
let held_e270 = vector(2)
let skew_ps = 0
let dcd_ps  = 0
let h = 0
while h lt 2
  let base = 4 * h
  let e90  = held_phase[base + 1] - held_phase[base] - 250
  let e90  = e90 - 1000 * floor(e90 / 1000 + 0.5)
  let d180 = held_phase[base + 2] - held_phase[base] - 500
  let d180 = d180 - 1000 * floor(d180 / 1000 + 0.5)
  let e270 = held_phase[base + 3] - held_phase[base] - 750
  let e270 = e270 - 1000 * floor(e270 / 1000 + 0.5)
  let held_e90[h]  = e90
  let held_d180[h] = d180
  let held_e270[h] = e270
  let skew_ps = max(skew_ps, max(abs(e90), abs(e270 - d180)))
  let dcd_ps  = max(dcd_ps, max(abs(d180), abs(e270 - e90)))
  let h = h + 1
end
let held_drift_ps = vecmax(held_drift)

* Duty-cycle loops' settled bias at the first held code, the lane deck's start
let settled = held_from[0] + held_read[0]
let bias_start = settled - 1e-9
meas tran bias_i_v avg v(xcki.bias) from=bias_start to=settled
meas tran bias_q_v avg v(xckq.bias) from=bias_start to=settled
if held_drift_ps gt 0.5
  echo "held codes still settling, skew and duty-cycle figures failed"
  let skew_ps = 1e3
  let dcd_ps  = 1e3
end

* Trim shift at the first held code
let trim_shift_ps = 0
let slot = 4
while slot lt 16
  let base = slot - 4 * floor(slot / 4)
  let trim_shift_ps = max(trim_shift_ps, abs(delta[slot] - delta[base]) * 1e12)
  let slot = slot + 1
end
if unbracketed gt 0
  let trim_shift_ps = 1e3
end

* Unwrapped against a line of one period in 64 codes, offset by the mean
let unwrapped = vector(64) * 0
let unwrapped[0] = phase[0]
let code = 1
while code lt 64
  let move = phase[code] - phase[code - 1]
  let move = move - 1000 * (move gt 500) + 1000 * (move lt -500)
  let unwrapped[code] = unwrapped[code - 1] + move
  let code = code + 1
end
let residual = unwrapped - 1000 / 64 * vector(64)
let residual = residual - mean(residual)
let inl_deg = vecmax(abs(residual)) * 0.36

if missing gt 0
  echo "$&missing measures found no crossing, every figure failed"
  let skew_ps = 1e3
  let dcd_ps  = 1e3
  let trim_shift_ps = 1e3
  let inl_deg = 1e3
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Each code's lines come from the sweep, and from the settled reading at the two
* held codes.
let decision = phase[0,63]
let h = 0
while h lt 2
  let code = held[h]
  let decision[code]   = held_phase[4 * h]
  let error_e90[code]  = held_e90[h]
  let error_d180[code] = held_d180[h]
  let error_e270[code] = held_e270[h]
  let h = h + 1
end

let block = 0
foreach trim 0 -32 -1 +31
  let which = 0
  while which lt 4
    let slot = 4 * block + which
    let rise_ps = delta_rise[slot] * 1e12
    let fall_ps = delta_fall[slot] * 1e12
    let which = which + 1
    set sampler = $samplers[$&which]
    echo "sampler $sampler trim $trim  rising $&rise_ps ps  falling $&fall_ps ps"
  end
  let block = block + 1
end
let code = 0
while code lt 64
  let instant = decision[code] - 1000 * floor(decision[code] / 1000)
  if code lt 10
    echo "decision_ps_0$&code = $&instant"
  else
    echo "decision_ps_$&code = $&instant"
  end
  let code = code + 1
end
let code = 0
while code lt 64
  let e90  = error_e90[code]
  let d180 = error_d180[code]
  let e270 = error_e270[code]
  if code lt 10
    echo "error_e90_ps_0$&code = $&e90"
    echo "error_d180_ps_0$&code = $&d180"
    echo "error_e270_ps_0$&code = $&e270"
  else
    echo "error_e90_ps_$&code = $&e90"
    echo "error_d180_ps_$&code = $&d180"
    echo "error_e270_ps_$&code = $&e270"
  end
  let code = code + 1
end
let held_a = held[0]
let held_b = held[1]
echo "held_code_skew = $&held_a"
echo "held_code_duty = $&held_b"
echo "held_drift_ps = $&held_drift_ps"
echo "missing = $&missing"
echo "unbracketed = $&unbracketed"
echo "sweep_skew_ps = $&sweep_skew_ps"
echo "sweep_dcd_ps = $&sweep_dcd_ps"
echo "skew_e90_ps = $&skew_e90_ps"
echo "skew_d180_ps = $&skew_d180_ps"
echo "skew_e270_ps = $&skew_e270_ps"
echo "skew_ps = $&skew_ps"
echo "dcd_ps = $&dcd_ps"
echo "trim_shift_ps = $&trim_shift_ps"
echo "inl_deg = $&inl_deg"
.endc

.end
