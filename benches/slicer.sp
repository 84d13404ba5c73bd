Tabrec slicer offset with trim search
* ------------------------------------------------------------------------------
* slicer.sp    StrongARM offset, trim search and trim step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm    = {vdd-0.1}
.param vdiff  = 0                                           $ bisection input
.param vbias  = 0                                           $ deliberate offset
.param t0     = 0                                           $ trim bits, 1 is high
.param t1     = 0
.param t2     = 0
.param t3     = 0
.param t4     = 0
.param t5     = 0

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
vdd     vdd     0      {vdd}
vck     ck0     0      pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
xck1p   ckb     ck0    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xck1n   ckb     ck0    0    0    sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xck2p   clk     ckb    vdd  vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ cml2cmos output stand-in
xck2n   clk     ckb    0    0    sky130_fd_pr__nfet_01v8  w=3   l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16  ps=7.16

* ------------------------------------------------------------------------------
* Calibration drive with LA stages 1 and 2 off and calsw closed
* ------------------------------------------------------------------------------
* Both inputs hang on one common mode through the stage 3 loads. vdiff and
* vbias add differential input only where the bench measures it.
vlap    lap     0      {vcm+(vdiff+vbias)/2}
vlan    lan     0      {vcm-(vdiff+vbias)/2}
xrlap   lap     inp    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64      $ 330 Ohm LA load
xrlan   lan     inn    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64
cw_inp  inp     0      10f                                  $ estimated wire load
cw_inn  inn     0      10f                                  $ estimated wire load

* ------------------------------------------------------------------------------
* Trim lines from the logic
* ------------------------------------------------------------------------------
vt0     t0s     0      pwl(0 0 50p {t0*vdd})
vt1     t1s     0      pwl(0 0 50p {t1*vdd})
vt2     t2s     0      pwl(0 0 50p {t2*vdd})
vt3     t3s     0      pwl(0 0 50p {t3*vdd})
vt4     t4s     0      pwl(0 0 50p {t4*vdd})
vt5     t5s     0      pwl(0 0 50p {t5*vdd})
xrt0    t0s     trim0  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0       $ 1 kOhm logic drive
xrt1    t1s     trim1  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0
xrt2    t2s     trim2  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0
xrt3    t3s     trim3  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0
xrt4    t4s     trim4  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0
xrt5    t5s     trim5  0    sky130_fd_pr__res_high_po  w=0.69 l=1.0

* ------------------------------------------------------------------------------
* Sampler and its flip-flop
* ------------------------------------------------------------------------------
xdut    inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vdd 0 strongarm
xdff    q clk dffq vdd 0 dff
cw_q    q       0      5f                                   $ estimated wire load

* ------------------------------------------------------------------------------
* Trim search and offset bisection
* ------------------------------------------------------------------------------
* Each trial runs three clock cycles and samples q just before the next rising
* edge (index 115 of the 10 ps grid is 1.15 ns), so q shows the latched decision.
.control
set num_threads=1
set saturated = 0

foreach case 0 1 2
  if $case = 0
    set bias = 0
  end
  if $case = 1
    set bias = 0.02
  end
  if $case = 2
    set bias = -0.02
  end
  alterparam vbias = $bias

  * ---- raw offset at code 0
  if $case = 0
    foreach bit t0 t1 t2 t3 t4 t5
      alterparam $bit = 0
    end
    set lo = -0.064
    set hi = 0.064
    repeat 7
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
    let raw = 500*($lo + $hi)
    set raw = "$&raw"
  end

  * ---- successive approximation on u = T + 32, inputs shorted
  alterparam vdiff = 0
  set u = 0
  foreach step 32 16 8 4 2 1
    let ut = $u + $step
    let b0 = ut - 2*floor(ut/2)
    let b1 = floor(ut/2) - 2*floor(ut/4)
    let b2 = floor(ut/4) - 2*floor(ut/8)
    let b3 = floor(ut/8) - 2*floor(ut/16)
    let b4 = floor(ut/16) - 2*floor(ut/32)
    let b5 = 1 - floor(ut/32)
    alterparam t0 = $&b0
    alterparam t1 = $&b1
    alterparam t2 = $&b2
    alterparam t3 = $&b3
    alterparam t4 = $&b4
    alterparam t5 = $&b5
    set utry = "$&ut"
    reset
    tran 10p 3.2n 0 8p
    linearize v(q)
    let ones = (v(q)[115] gt 0.9) + (v(q)[215] gt 0.9) + (v(q)[315] gt 0.9)
    if ones > 1
      let keep = 0
    else
      let keep = 1
    end
    if keep > 0
      set u = "$utry"
    end
    destroy all
  end
  let code = $u - 32
  set code = "$&code"
  if $u = 0
    set saturated = 1
  end
  if $u = 63
    set saturated = 1
  end

  * ---- residual offset at the found code
  let ut = $u
  let b0 = ut - 2*floor(ut/2)
  let b1 = floor(ut/2) - 2*floor(ut/4)
  let b2 = floor(ut/4) - 2*floor(ut/8)
  let b3 = floor(ut/8) - 2*floor(ut/16)
  let b4 = floor(ut/16) - 2*floor(ut/32)
  let b5 = 1 - floor(ut/32)
  alterparam t0 = $&b0
  alterparam t1 = $&b1
  alterparam t2 = $&b2
  alterparam t3 = $&b3
  alterparam t4 = $&b4
  alterparam t5 = $&b5
  set lo = -0.016
  set hi = 0.016
  repeat 7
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
  let resid = 500*($lo + $hi)
  set resid = "$&resid"
  let resabs = abs(resid)

  if $case = 0
    echo raw_offset_mv = $raw
    echo trim_code = $code
    echo offset_mv = $&resabs
    echo residual_mv = $resid

    * ---- trim step over four codes around the found one
    let ulow = $u - 2
    if ulow < 0
      let ulow = 0
    end
    if ulow > 59
      let ulow = 59
    end
    set ulow = "$&ulow"
    let uhigh = ulow + 4
    set uhigh = "$&uhigh"
    set thlow = 0
    foreach uend $ulow $uhigh
      let ut = $uend
      let b0 = ut - 2*floor(ut/2)
      let b1 = floor(ut/2) - 2*floor(ut/4)
      let b2 = floor(ut/4) - 2*floor(ut/8)
      let b3 = floor(ut/8) - 2*floor(ut/16)
      let b4 = floor(ut/16) - 2*floor(ut/32)
      let b5 = 1 - floor(ut/32)
      alterparam t0 = $&b0
      alterparam t1 = $&b1
      alterparam t2 = $&b2
      alterparam t3 = $&b3
      alterparam t4 = $&b4
      alterparam t5 = $&b5
      set lo = -0.024
      set hi = 0.024
      repeat 6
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
      if $uend = $ulow
        let th = 500*($lo + $hi)
        set thlow = "$&th"
      end
    end
    let step = ($thlow - 500*($lo + $hi))/4
    echo step_mv = $&step
  end
  if $case = 1
    echo trim_code_pos = $code
    echo offset_pos_mv = $&resabs
  end
  if $case = 2
    echo trim_code_neg = $code
    echo offset_neg_mv = $&resabs
  end
end
echo saturated = $saturated
.endc

.end
