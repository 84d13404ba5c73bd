Tabrec StrongARM over the input common-mode range
* ------------------------------------------------------------------------------
* strongarm_cm.sp    StrongARM decisions, delay and kickback versus common mode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm    = 1.55
.param vstep  = 0.0025
.param hold   = 0                                           $ 1 holds the input positive
.param vneg   = {vstep*(1-2*hold)}
.param cklo   = 0
.param ckhi   = {vdd}
.param vdiff  = 0                                           $ bisection input
.param tp     = 0                                           $ 1 sets trim bits 0 to 4
.param tn     = 0                                           $ 1 sets trim bit 5

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
vdda    vdda    0      {vdd}
vck     ck0     0      pulse({cklo} {ckhi} 0.2n 40p 40p 460p 1n)
xck1p   ckb     ck0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xck1n   ckb     ck0    0    0    sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xck2p   clk     ckb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ cml2cmos output stand-in
xck2n   clk     ckb    0    0    sky130_fd_pr__nfet_01v8  w=3   l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16  ps=7.16

* ------------------------------------------------------------------------------
* LA stage 3 output, +-5 mV alternating every cycle, 50 ps edges in reset
* ------------------------------------------------------------------------------
vlap    lapx    0      dc {vcm} ac 1 pwl(0 {vcm-vneg} 0.95n {vcm-vneg} 1n {vcm+vstep} 1.95n {vcm+vstep} 2n {vcm-vneg} 2.95n {vcm-vneg}
+ 3n {vcm+vstep} 3.95n {vcm+vstep} 4n {vcm-vneg} 4.95n {vcm-vneg} 5n {vcm+vstep} 5.95n {vcm+vstep}
+ 6n {vcm-vneg} 6.95n {vcm-vneg} 7n {vcm+vstep} 7.95n {vcm+vstep} 8n {vcm-vneg})
vlan    lanx    0      pwl(0 {vcm+vneg} 0.95n {vcm+vneg} 1n {vcm-vstep} 1.95n {vcm-vstep} 2n {vcm+vneg} 2.95n {vcm+vneg}
+ 3n {vcm-vstep} 3.95n {vcm-vstep} 4n {vcm+vneg} 4.95n {vcm+vneg} 5n {vcm-vstep} 5.95n {vcm-vstep}
+ 6n {vcm+vneg} 6.95n {vcm+vneg} 7n {vcm-vstep} 7.95n {vcm-vstep} 8n {vcm+vneg})
vdp     lap     lapx   {vdiff/2}
vdn     lan     lanx   {-vdiff/2}
xrlap   lap     inp    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64      $ 330 Ohm LA load
xrlan   lan     inn    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64
cw_inp  inp     0      10f                                  $ estimated wire load
cw_inn  inn     0      10f                                  $ estimated wire load
vip     inp     inpd   0
vin     inn     innd   0
vclk    clk     clkd   0
* vip, vin and vclk are ammeters for the input and clock capacitance

* ------------------------------------------------------------------------------
* Trim lines from the logic, code 0 unless the range is measured
* ------------------------------------------------------------------------------
vtp     tps     0      pwl(0 0 50p {tp*vdd})
vtn     tns     0      pwl(0 0 50p {tn*vdd})
xrtp    tps     tpl    0    sky130_fd_pr__res_high_po  w=0.69 l=1.0       $ 1 kOhm logic drive
xrtn    tns     tnl    0    sky130_fd_pr__res_high_po  w=0.69 l=1.0       $ 1 kOhm logic drive

* ------------------------------------------------------------------------------
* Sampler and its flip-flop
* ------------------------------------------------------------------------------
xdut    inpd innd clkd q qb tpl tpl tpl tpl tpl tnl vdda 0 strongarm
xdff    q clk dffq vdd 0 dff
cw_q    q       0      5f                                   $ estimated wire load

* ------------------------------------------------------------------------------
* Common-mode sweep
* ------------------------------------------------------------------------------
* The input alternates from the first cycle (negative) on, so every decision
* flips q. A decision is wrong if q has not crossed half supply 900 ps after
* the clock edge, and its delay then counts as 900 ps.
.control
set num_threads=1
set fails = 0
set worst = 0
set kick = 0
set kickd = 0

foreach cm 1.55 1.65 1.75 1.85
  alterparam vcm = $cm
  reset
  tran 1p 8.4n 0 2p
  let vhalf = v(vdd)[0]/2
  set vh = "$&vhalf"
  let kp = vecmax(abs(v(inp) - v(lap)))
  let kn = vecmax(abs(v(inn) - v(lan)))
  let kd = vecmax(abs(v(inp) - v(inn) - v(lap) + v(lan)))
  let kmv = 1000*vecmax(kp, kn)
  let kdmv = 1000*kd
  set kmv = "$&kmv"
  set kdmv = "$&kdmv"
  linearize v(clk) v(q)
  set cmfail = 0
  set cmworst = 0
  foreach k 1 2 3 4 5 6 7
    let ta = $k*1000 + 100
    let tb = ta + 400
    let edge = v(clk)[ta,tb]
    let tc = ta + length(edge)*mean(edge lt $vh)
    let td = tc + 900
    let after = v(q)[tc,td]
    let odd = $k - 2*floor($k/2)
    if odd > 0
      let late = length(after)*mean(after lt $vh)
    else
      let late = length(after)*mean(after gt $vh)
    end
    if late > 898
      let nf = $cmfail + 1
      set cmfail = "$&nf"
    end
    if late > $cmworst
      set cmworst = "$&late"
    end
  end
  echo cm $cm wrong $cmfail delay_ps $cmworst kick_mv $kmv kickd_mv $kdmv
  let nf = $fails + $cmfail
  set fails = "$&nf"
  if $cmworst > $worst
    set worst = "$cmworst"
  end
  if $kmv > $kick
    set kick = "$kmv"
  end
  if $kdmv > $kickd
    set kickd = "$kdmv"
  end
  destroy all
end
echo cm_fail = $fails
echo resolve_ps = $worst
echo kickback_mv = $kick
echo kickback_diff_mv = $kickd

* ---- delay and supply current at the calibration common mode
op
let vv = v(vdd)
let vc = vv - 0.1
set vddv = "$&vv"
set vcv = "$&vc"
destroy all
alterparam vcm = $vcv
reset
tran 1p 8.4n 0 2p
let vhalf = v(vdd)[0]/2
set vh = "$&vhalf"
linearize v(clk) v(q) i(vdda) i(vclk)
let iq = -1e6*mean(i(vdda)[1200,8199])
echo current_ua = $&iq
let qclk = mean(i(vclk)[1100,1700])*601e-12
let cclk = 1e15*qclk/$vddv
echo cin_clk_ff = $&cclk
set opworst = 0
foreach k 1 2 3 4 5 6 7
  let ta = $k*1000 + 100
  let tb = ta + 400
  let edge = v(clk)[ta,tb]
  let tc = ta + length(edge)*mean(edge lt $vh)
  let td = tc + 900
  let after = v(q)[tc,td]
  let odd = $k - 2*floor($k/2)
  if odd > 0
    let late = length(after)*mean(after lt $vh)
  else
    let late = length(after)*mean(after gt $vh)
  end
  if late > $opworst
    set opworst = "$&late"
  end
end
echo resolve_op_ps = $opworst
destroy all
alterparam hold = 1
reset
tran 1p 8.4n 0 2p
linearize i(vdda)
let iq = -1e6*mean(i(vdda)[1200,8199])
echo current_hold_ua = $&iq
destroy all
alterparam hold = 0

* ---- trim range, code +31 and code -32, with static inputs
alterparam vstep = 0
foreach code 31 -32
  if $code > 0
    alterparam tp = 1
    alterparam tn = 0
  else
    alterparam tp = 0
    alterparam tn = 1
  end
  set lo = -0.1
  set hi = 0.1
  repeat 8
    let mid = ($lo + $hi)/2
    alterparam vdiff = $&mid
    reset
    tran 10p 3.2n 0 8p
    linearize v(q)
    let ones = (v(q)[115] gt 0.9) + (v(q)[215] gt 0.9) + (v(q)[315] gt 0.9)
    if ones > 1
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let corr = -500*($lo + $hi)
  if $code > 0
    echo trim_max_mv = $&corr
  else
    echo trim_min_mv = $&corr
  end
end
alterparam tp = 0
alterparam tn = 0
alterparam vdiff = 0
alterparam vstep = 0.0025

* ---- input capacitance per input at 1 GHz, reset and settled evaluation
alterparam ckhi = 0
reset
ac lin 1 1g 1g
let cr = 1e15*imag(i(vip)/v(inpd))/(2*pi*1e9)
echo cin_reset_ff = $&cr
destroy all
alterparam cklo = $vddv
alterparam ckhi = $vddv
reset
ac lin 1 1g 1g
let ce = 1e15*imag(i(vip)/v(inpd))/(2*pi*1e9)
echo cin_eval_ff = $&ce
.endc

.end
