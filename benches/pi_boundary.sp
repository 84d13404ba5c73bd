pi_boundary: interpolator code walked across every sign boundary, clock edges counted
* ------------------------------------------------------------------------------
* pi_boundary.sp    Added or missing clock edges at code boundaries
* ------------------------------------------------------------------------------

.option klu
.include benches/fixtures/clocks.spice

* ------------------------------------------------------------------------------
* Supplies, bias and bench clocks
* ------------------------------------------------------------------------------

vdd      vdd      0      {vdd}
vss      vss      0      0
iref     vdd      iref   50u                                 $ bench reference current
xbias    iref     vdd    vdd    vdd    vdd    ib_pi  vdd vss  bias
xclocks  ckip     ckin   ckqp   ckqn   vdd    bench_clocks

* ------------------------------------------------------------------------------
* Code lines
* ------------------------------------------------------------------------------

* Code 2 through the start-up until 10.6 ns, then one code every 1.13 ns, up
* 3 .. 63, 0 .. 3 and down 2, 1, 0, 63 .. 3, eight times faster than the loop
* can step. The 1.13 ns steps land 130 ps later in the clock period each time.
* The sign lines switch 200 ps after the segment line at 15-16, 47-48, 32-31
* and 0-63, and 200 ps before it at the other four crossings. Lines as written by
* tabrec.pi_code.line_sources(codes, 10.6e-9, 1.13e-9, 50e-12, delays).
vsigni   signi_drive 0 pwl(0.0000n {vdd} 25.4650n {vdd} 25.5150n 0 61.6250n 0 61.6750n {vdd} 105.2950n {vdd} 105.3450n 0 141.4550n 0 141.5050n {vdd})
xrsigni  signi_drive signi 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vsignq   signq_drive 0 pwl(0.0000n {vdd} 43.1450n {vdd} 43.1950n 0 79.3050n 0 79.3550n {vdd} 87.6150n {vdd} 87.6650n 0 123.7750n 0 123.8250n {vdd})
xrsignq  signq_drive signq 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw1      w1_drive 0 pwl(0.0000n {vdd} 43.3450n {vdd} 43.3950n 0 44.4750n 0 44.5250n {vdd} 79.5050n {vdd} 79.5550n 0 80.6350n 0 80.6850n {vdd} 86.2850n {vdd} 86.3350n 0 87.4150n 0 87.4650n {vdd} 122.4450n {vdd} 122.4950n 0 123.5750n 0 123.6250n {vdd})
xrw1     w1_drive w1 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw2      w2_drive 0 pwl(0.0000n {vdd} 42.2150n {vdd} 42.2650n 0 45.6050n 0 45.6550n {vdd} 78.3750n {vdd} 78.4250n 0 81.7650n 0 81.8150n {vdd} 85.1550n {vdd} 85.2050n 0 88.5450n 0 88.5950n {vdd} 121.3150n {vdd} 121.3650n 0 124.7050n 0 124.7550n {vdd})
xrw2     w2_drive w2 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw3      w3_drive 0 pwl(0.0000n 0 10.5750n 0 10.6250n {vdd} 41.0850n {vdd} 41.1350n 0 46.7350n 0 46.7850n {vdd} 77.2450n {vdd} 77.2950n 0 82.8950n 0 82.9450n {vdd} 84.0250n {vdd} 84.0750n 0 89.6750n 0 89.7250n {vdd} 120.1850n {vdd} 120.2350n 0 125.8350n 0 125.8850n {vdd})
xrw3     w3_drive w3 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw4      w4_drive 0 pwl(0.0000n 0 11.7050n 0 11.7550n {vdd} 39.9550n {vdd} 40.0050n 0 47.8650n 0 47.9150n {vdd} 76.1150n {vdd} 76.1650n 0 90.8050n 0 90.8550n {vdd} 119.0550n {vdd} 119.1050n 0 126.9650n 0 127.0150n {vdd} 155.2150n {vdd} 155.2650n 0)
xrw4     w4_drive w4 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw5      w5_drive 0 pwl(0.0000n 0 12.8350n 0 12.8850n {vdd} 38.8250n {vdd} 38.8750n 0 48.9950n 0 49.0450n {vdd} 74.9850n {vdd} 75.0350n 0 91.9350n 0 91.9850n {vdd} 117.9250n {vdd} 117.9750n 0 128.0950n 0 128.1450n {vdd} 154.0850n {vdd} 154.1350n 0)
xrw5     w5_drive w5 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw6      w6_drive 0 pwl(0.0000n 0 13.9650n 0 14.0150n {vdd} 37.6950n {vdd} 37.7450n 0 50.1250n 0 50.1750n {vdd} 73.8550n {vdd} 73.9050n 0 93.0650n 0 93.1150n {vdd} 116.7950n {vdd} 116.8450n 0 129.2250n 0 129.2750n {vdd} 152.9550n {vdd} 153.0050n 0)
xrw6     w6_drive w6 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw7      w7_drive 0 pwl(0.0000n 0 15.0950n 0 15.1450n {vdd} 36.5650n {vdd} 36.6150n 0 51.2550n 0 51.3050n {vdd} 72.7250n {vdd} 72.7750n 0 94.1950n 0 94.2450n {vdd} 115.6650n {vdd} 115.7150n 0 130.3550n 0 130.4050n {vdd} 151.8250n {vdd} 151.8750n 0)
xrw7     w7_drive w7 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw8      w8_drive 0 pwl(0.0000n 0 16.2250n 0 16.2750n {vdd} 35.4350n {vdd} 35.4850n 0 52.3850n 0 52.4350n {vdd} 71.5950n {vdd} 71.6450n 0 95.3250n 0 95.3750n {vdd} 114.5350n {vdd} 114.5850n 0 131.4850n 0 131.5350n {vdd} 150.6950n {vdd} 150.7450n 0)
xrw8     w8_drive w8 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw9      w9_drive 0 pwl(0.0000n 0 17.3550n 0 17.4050n {vdd} 34.3050n {vdd} 34.3550n 0 53.5150n 0 53.5650n {vdd} 70.4650n {vdd} 70.5150n 0 96.4550n 0 96.5050n {vdd} 113.4050n {vdd} 113.4550n 0 132.6150n 0 132.6650n {vdd} 149.5650n {vdd} 149.6150n 0)
xrw9     w9_drive w9 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw10     w10_drive 0 pwl(0.0000n 0 18.4850n 0 18.5350n {vdd} 33.1750n {vdd} 33.2250n 0 54.6450n 0 54.6950n {vdd} 69.3350n {vdd} 69.3850n 0 97.5850n 0 97.6350n {vdd} 112.2750n {vdd} 112.3250n 0 133.7450n 0 133.7950n {vdd} 148.4350n {vdd} 148.4850n 0)
xrw10    w10_drive w10 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw11     w11_drive 0 pwl(0.0000n 0 19.6150n 0 19.6650n {vdd} 32.0450n {vdd} 32.0950n 0 55.7750n 0 55.8250n {vdd} 68.2050n {vdd} 68.2550n 0 98.7150n 0 98.7650n {vdd} 111.1450n {vdd} 111.1950n 0 134.8750n 0 134.9250n {vdd} 147.3050n {vdd} 147.3550n 0)
xrw11    w11_drive w11 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw12     w12_drive 0 pwl(0.0000n 0 20.7450n 0 20.7950n {vdd} 30.9150n {vdd} 30.9650n 0 56.9050n 0 56.9550n {vdd} 67.0750n {vdd} 67.1250n 0 99.8450n 0 99.8950n {vdd} 110.0150n {vdd} 110.0650n 0 136.0050n 0 136.0550n {vdd} 146.1750n {vdd} 146.2250n 0)
xrw12    w12_drive w12 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw13     w13_drive 0 pwl(0.0000n 0 21.8750n 0 21.9250n {vdd} 29.7850n {vdd} 29.8350n 0 58.0350n 0 58.0850n {vdd} 65.9450n {vdd} 65.9950n 0 100.9750n 0 101.0250n {vdd} 108.8850n {vdd} 108.9350n 0 137.1350n 0 137.1850n {vdd} 145.0450n {vdd} 145.0950n 0)
xrw13    w13_drive w13 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw14     w14_drive 0 pwl(0.0000n 0 23.0050n 0 23.0550n {vdd} 28.6550n {vdd} 28.7050n 0 59.1650n 0 59.2150n {vdd} 64.8150n {vdd} 64.8650n 0 102.1050n 0 102.1550n {vdd} 107.7550n {vdd} 107.8050n 0 138.2650n 0 138.3150n {vdd} 143.9150n {vdd} 143.9650n 0)
xrw14    w14_drive w14 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw15     w15_drive 0 pwl(0.0000n 0 24.1350n 0 24.1850n {vdd} 27.5250n {vdd} 27.5750n 0 60.2950n 0 60.3450n {vdd} 63.6850n {vdd} 63.7350n 0 103.2350n 0 103.2850n {vdd} 106.6250n {vdd} 106.6750n 0 139.3950n 0 139.4450n {vdd} 142.7850n {vdd} 142.8350n 0)
xrw15    w15_drive w15 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw16     w16_drive 0 pwl(0.0000n 0 25.2650n 0 25.3150n {vdd} 26.3950n {vdd} 26.4450n 0 61.4250n 0 61.4750n {vdd} 62.5550n {vdd} 62.6050n 0 104.3650n 0 104.4150n {vdd} 105.4950n {vdd} 105.5450n 0 140.5250n 0 140.5750n {vdd} 141.6550n {vdd} 141.7050n 0)
xrw16    w16_drive w16 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive

* ------------------------------------------------------------------------------
* Interpolator and clock buffers
* ------------------------------------------------------------------------------

xpi      ckip ckin ckqp ckqn signi signq
+        w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+        oip oin oqp oqn ib_pi vdd vss                              pi
xcki     oip  oin  ck0  ck180  vdd vss                              cml2cmos
xckq     oqp  oqn  ck90 ck270  vdd vss                              cml2cmos

* ------------------------------------------------------------------------------
* The lane's clock loads
* ------------------------------------------------------------------------------

* slicer inputs held 10 mV apart at the LA output level
vlap     lap      0      {vdd-0.095}
vlan     lan      0      {vdd-0.105}
xrlap    lap      slp    0      sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load
xrlan    lan      sln    0      sky130_fd_pr__res_high_po  w=2.85 l=1.64     $ 330 Ohm LA load

xd0      slp sln ck0   sd0   sd0b   vss vss vss vss vss vss  vdd vss  strongarm
xe90     slp sln ck90  se90  se90b  vss vss vss vss vss vss  vdd vss  strongarm
xd180    slp sln ck180 sd180 sd180b vss vss vss vss vss vss  vdd vss  strongarm
xe270    slp sln ck270 se270 se270b vss vss vss vss vss vss  vdd vss  strongarm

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
cw_sd0   sd0      vss    5f                                  $ estimated wire load, sampler to demux
cw_se90  se90     vss    5f                                  $ estimated wire load, sampler to demux
cw_sd180 sd180    vss    5f                                  $ estimated wire load, sampler to demux
cw_se270 se270    vss    5f                                  $ estimated wire load, sampler to demux

.control
set num_threads=1
save vdd ck0 ck90
tran 20p 156.37n

let vh = vecmax(v(vdd)) / 2

* ------------------------------------------------------------------------------
* Edge intervals
* ------------------------------------------------------------------------------

* Every rising and every falling edge of ck0 and ck90 from 9 ns, against the
* edge before it in the same direction. The code moves the clock by about 16 ps
* a step, so an interval under half a period holds an added edge and one over
* one and a half periods a missing one.
let extra_edges   = 0
let missing_edges = 0
let intervals     = 0
let shortest_ps   = 1e6
let longest_ps    = 0
let narrowest_ps  = 1e6
let last_search   = 154.7e-9

foreach node ck0 ck90
  foreach direction rise fall
    meas tran previous when v($node)=vh $direction=1 from=9e-9
    while previous lt last_search
      let from = previous + 1e-12
      meas tran next when v($node)=vh $direction=1 from=from
      meas tran after when v($node)=vh cross=1 from=from
      if next le previous
        let missing_edges = missing_edges + 1
        break
      end
      let interval_ps = (next - previous) * 1e12
      let width_ps    = (after - previous) * 1e12
      let extra_edges = extra_edges + (interval_ps lt 500)
      let missing_edges = missing_edges + (interval_ps gt 1500) * floor((interval_ps + 500) / 1000 - 1)
      let shortest_ps  = min(shortest_ps, interval_ps)
      let longest_ps   = max(longest_ps, interval_ps)
      let narrowest_ps = min(narrowest_ps, width_ps)
      let intervals = intervals + 1
      let previous = next
    end
  end
end

* Four sequences of about 145 intervals each; fewer means a broken search.
if intervals lt 560
  let missing_edges = missing_edges + 560 - intervals
end

echo "$&intervals intervals"
echo "extra_edges = $&extra_edges"
echo "missing_edges = $&missing_edges"
echo "shortest_ps = $&shortest_ps"
echo "longest_ps = $&longest_ps"
echo "narrowest_ps = $&narrowest_ps"
.endc

.end
