pi: interpolator phase over all 64 codes through cml2cmos into the lane's clock loads
* ------------------------------------------------------------------------------
* pi.sp    Interpolator phase, step and INL over all codes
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

* Code 62 through the start-up until 25.6 ns, then 63, 0, 1 .. 63, 0, 63, each
* for 3 ns, so the wrap is stepped up twice and down once. The duty-cycle loops
* settle within 0.5 ps by 20 ns at ss_cold. Lines as written by
* tabrec.pi_code.line_sources(codes, 25.6e-9, 3e-9, 50e-12).
vsigni   signi_drive 0 pwl(0.0000n {vdd} 76.5750n {vdd} 76.6250n 0 172.5750n 0 172.6250n {vdd})
xrsigni  signi_drive signi 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vsignq   signq_drive 0 pwl(0.0000n 0 28.5750n 0 28.6250n {vdd} 124.5750n {vdd} 124.6250n 0 220.5750n 0 220.6250n {vdd} 223.5750n {vdd} 223.6250n 0)
xrsignq  signq_drive signq 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw1      w1_drive 0 pwl(0.0000n {vdd} 28.5750n {vdd} 28.6250n 0 31.5750n 0 31.6250n {vdd} 124.5750n {vdd} 124.6250n 0 127.5750n 0 127.6250n {vdd} 220.5750n {vdd} 220.6250n 0 223.5750n 0 223.6250n {vdd})
xrw1     w1_drive w1 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw2      w2_drive 0 pwl(0.0000n {vdd} 25.5750n {vdd} 25.6250n 0 34.5750n 0 34.6250n {vdd} 121.5750n {vdd} 121.6250n 0 130.5750n 0 130.6250n {vdd} 217.5750n {vdd} 217.6250n 0)
xrw2     w2_drive w2 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw3      w3_drive 0 pwl(0.0000n 0 37.5750n 0 37.6250n {vdd} 118.5750n {vdd} 118.6250n 0 133.5750n 0 133.6250n {vdd} 214.5750n {vdd} 214.6250n 0)
xrw3     w3_drive w3 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw4      w4_drive 0 pwl(0.0000n 0 40.5750n 0 40.6250n {vdd} 115.5750n {vdd} 115.6250n 0 136.5750n 0 136.6250n {vdd} 211.5750n {vdd} 211.6250n 0)
xrw4     w4_drive w4 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw5      w5_drive 0 pwl(0.0000n 0 43.5750n 0 43.6250n {vdd} 112.5750n {vdd} 112.6250n 0 139.5750n 0 139.6250n {vdd} 208.5750n {vdd} 208.6250n 0)
xrw5     w5_drive w5 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw6      w6_drive 0 pwl(0.0000n 0 46.5750n 0 46.6250n {vdd} 109.5750n {vdd} 109.6250n 0 142.5750n 0 142.6250n {vdd} 205.5750n {vdd} 205.6250n 0)
xrw6     w6_drive w6 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw7      w7_drive 0 pwl(0.0000n 0 49.5750n 0 49.6250n {vdd} 106.5750n {vdd} 106.6250n 0 145.5750n 0 145.6250n {vdd} 202.5750n {vdd} 202.6250n 0)
xrw7     w7_drive w7 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw8      w8_drive 0 pwl(0.0000n 0 52.5750n 0 52.6250n {vdd} 103.5750n {vdd} 103.6250n 0 148.5750n 0 148.6250n {vdd} 199.5750n {vdd} 199.6250n 0)
xrw8     w8_drive w8 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw9      w9_drive 0 pwl(0.0000n 0 55.5750n 0 55.6250n {vdd} 100.5750n {vdd} 100.6250n 0 151.5750n 0 151.6250n {vdd} 196.5750n {vdd} 196.6250n 0)
xrw9     w9_drive w9 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw10     w10_drive 0 pwl(0.0000n 0 58.5750n 0 58.6250n {vdd} 97.5750n {vdd} 97.6250n 0 154.5750n 0 154.6250n {vdd} 193.5750n {vdd} 193.6250n 0)
xrw10    w10_drive w10 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw11     w11_drive 0 pwl(0.0000n 0 61.5750n 0 61.6250n {vdd} 94.5750n {vdd} 94.6250n 0 157.5750n 0 157.6250n {vdd} 190.5750n {vdd} 190.6250n 0)
xrw11    w11_drive w11 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw12     w12_drive 0 pwl(0.0000n 0 64.5750n 0 64.6250n {vdd} 91.5750n {vdd} 91.6250n 0 160.5750n 0 160.6250n {vdd} 187.5750n {vdd} 187.6250n 0)
xrw12    w12_drive w12 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw13     w13_drive 0 pwl(0.0000n 0 67.5750n 0 67.6250n {vdd} 88.5750n {vdd} 88.6250n 0 163.5750n 0 163.6250n {vdd} 184.5750n {vdd} 184.6250n 0)
xrw13    w13_drive w13 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw14     w14_drive 0 pwl(0.0000n 0 70.5750n 0 70.6250n {vdd} 85.5750n {vdd} 85.6250n 0 166.5750n 0 166.6250n {vdd} 181.5750n {vdd} 181.6250n 0)
xrw14    w14_drive w14 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw15     w15_drive 0 pwl(0.0000n 0 73.5750n 0 73.6250n {vdd} 82.5750n {vdd} 82.6250n 0 169.5750n 0 169.6250n {vdd} 178.5750n {vdd} 178.6250n 0)
xrw15    w15_drive w15 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive
vw16     w16_drive 0 pwl(0.0000n 0 76.5750n 0 76.6250n {vdd} 79.5750n {vdd} 79.6250n 0 172.5750n 0 172.6250n {vdd} 175.5750n {vdd} 175.6250n 0)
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
save vdd ckip ckin ck0 ck90 ck180 ck270
tran 20p 228n

let vh    = vecmax(v(vdd)) / 2
let bench = v(ckip) - v(ckin)

* ------------------------------------------------------------------------------
* Phase of every code
* ------------------------------------------------------------------------------

* Index 0 is the start-up. Index k from 1 holds codes[k] from 25.6 + 3 (k - 1) ns.
* A first look from 1.75 ns in finds the edge roughly. The edge read then is the
* first one after a window that opens half a period before it, so that no code's
* edge lies on the window's start. It lies 1.4 to 2.4 ns into the code, which
* keeps ck180 before the next code.
compose codes values 62 63 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
+ 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45
+ 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 63
let count   = length(codes)
let phase   = vector(count)
let spacing = vector(count)
let duty    = vector(count)

let index = 1
while index lt count
  let start = 25.6e-9 + (index - 1) * 3e-9
  let window = start + 1.75e-9
  meas tran rough when v(ck0)=vh rise=1 from=window
  let fraction = rough * 1e9 - floor(rough * 1e9)
  let window = start + 0.9e-9 + fraction * 1e-9
  meas tran edge0 when v(ck0)=vh rise=1 from=window
  let search = edge0 - 1.05e-9
  meas tran reference when bench=0 rise=last from=search to=edge0
  meas tran edge90 when v(ck90)=vh rise=1 from=edge0
  meas tran edge180 when v(ck180)=vh rise=1 from=edge0
  let phase[index]   = (edge0 - reference) * 1e12
  let spacing[index] = (edge90 - edge0) * 1e12 - 250
  let duty[index]    = (edge180 - edge0) * 1e12 - 500
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Steps, wrap and INL
* ------------------------------------------------------------------------------

* Every pair of neighbours in time, so the wrap counts up at indices 1, 65 and
* down at 66. A step is taken modulo one period into -500 .. 500 ps.
let step_ps = 0
let worst_from = 0
let worst_to = 0
let steps = vector(count)
let index = 1
while index lt count - 1
  let next = index + 1
  let step = phase[next] - phase[index]
  let step = step - 1000 * (step gt 500) + 1000 * (step lt -500)
  let steps[next] = step
  if abs(step) gt step_ps
    let step_ps = abs(step)
    let worst_from = codes[index]
    let worst_to = codes[next]
  end
  let index = next
end

* Codes 0 .. 63 at indices 2 .. 65, unwrapped, against a line of one period in
* 64 codes whose offset is the mean (least squares at the fixed slope).
let unwrapped = vector(64)
let unwrapped[0] = phase[2]
let code = 1
while code lt 64
  let unwrapped[code] = unwrapped[code - 1] + steps[code + 2]
  let code = code + 1
end
let residual = unwrapped - 1000 / 64 * vector(64)
let residual = residual - mean(residual)
let inl_deg = vecmax(abs(residual)) * 0.36
let turn_ps = unwrapped[63] + steps[66] - unwrapped[0]

let repeat_ps = max(abs(phase[66] - phase[2]), abs(phase[67] - phase[65]))
let repeat_ps = max(repeat_ps, abs(phase[65] - phase[1]))
let spacing_ps = max(vecmax(spacing[2,65]), -vecmin(spacing[2,65]))
let duty_ps = max(vecmax(duty[2,65]), -vecmin(duty[2,65]))

let code = 0
while code lt 64
  let index = code + 2
  let code_phase = phase[index]
  let code_step = steps[index]
  let code_spacing = spacing[index]
  echo "code $&code  phase $&code_phase ps  step $&code_step ps  spacing $&code_spacing ps"
  let code = code + 1
end
echo "largest step from code $&worst_from to $&worst_to"
echo "step_ps = $&step_ps"
echo "inl_deg = $&inl_deg"
echo "turn_ps = $&turn_ps"
echo "repeat_ps = $&repeat_ps"
echo "spacing_ps = $&spacing_ps"
echo "duty_ps = $&duty_ps"
let wrap_up_ps = steps[66]
let wrap_down_ps = steps[67]
echo "wrap_up_ps = $&wrap_up_ps"
echo "wrap_down_ps = $&wrap_down_ps"
.endc

.end
