Tabrec slicer offset under the slicer_cal search
* ------------------------------------------------------------------------------
* slicer.sp    StrongARM offset, slicer_cal trim search and trim step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vcm    = {vdd-0.1}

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
* Both inputs hang on one common mode through the stage 3 loads. The script
* sets vhalfp and vhalfn to half the differential input of each step.
vlap    lapc    0      {vcm}
vlan    lanc    0      {vcm}
vhalfp  lap     lapc   dc 0
vhalfn  lan     lanc   dc 0
xrlap   lap     inp    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64      $ 330 Ohm LA load
xrlan   lan     inn    0    sky130_fd_pr__res_high_po  w=2.85 l=1.64
cw_inp  inp     0      10f                                  $ estimated wire load
cw_inn  inn     0      10f                                  $ estimated wire load

* ------------------------------------------------------------------------------
* Trim lines from the logic
* ------------------------------------------------------------------------------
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
cw_dffq dffq    0      5f                                   $ estimated wire load

* ------------------------------------------------------------------------------
* slicer_cal in Icarus
* ------------------------------------------------------------------------------
* slicer_cal_bench.sv packs eight flip-flop decisions into each word on a word
* clock of clk/8 and counts one word a trial. The bridges switch at half supply
* with 1 ps delays in place of their 1 ns default. The script drives search,
* hold and code, and hold puts code on the trim lines in place of slicer_cal's.
vsearch search  0      dc 0
vhold   hold    0      dc 0
vcode0  code0   0      dc 0
vcode1  code1   0      dc 0
vcode2  code2   0      dc 0
vcode3  code3   0      dc 0
vcode4  code4   0      dc 0
vcode5  code5   0      dc 0

ain     [clk dffq search hold code5 code4 code3 code2 code1 code0]
+       [dclk ddecision dsearch dhold dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic_in
acal    [dclk ddecision dsearch dhold dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+       [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dbusy ddone dfail] slicer_cal
aout    [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dbusy ddone dfail]
+       [t5s t4s t3s t2s t1s t0s busy done fail] logic_out

.model logic_in   adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model logic_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model slicer_cal d_cosim(simulation="ivlng" delay=1p
+                         sim_args=["$ROOT/build/cosim/slicer_cal_bench.vvp"])

* ------------------------------------------------------------------------------
* Offset bisections and trim searches
* ------------------------------------------------------------------------------
* One transient holds the whole run, because Icarus starts only once in an
* ngspice process. The script stops it to set the inputs between steps. A
* bisection step changes the input 0.95 ns into a clock period, after clk
* falls, and reads q in the next three reset phases.
*
* XSPICE devices cut trtol from 7 to 1. Gear with trtol 5 and 20 ps steps takes
* about 0.6 of the time of trtol 1 with 8 ps steps. Against 4 ps trapezoidal
* steps in four mismatch samples it found 10 of the 12 trim codes, and the other
* two one code apart.
.control
set num_threads=1
set xtrtol=5
option method=gear
save v(vdd) v(q) v(busy) v(done) v(fail) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* ---- compiled search present and loadable
* ngspice lowercases control lines, so reach the sources through the image's
* link in the run folder instead of spelling the project's path here
set built = `readlink -f cosim[0-9]* | xargs dirname | xargs --replace=imagedir sh -c 'cd imagedir/../.. && test build/cosim/slicer_cal_bench.vvp -nt rtl/slicer_cal.sv && test build/cosim/slicer_cal_bench.vvp -nt benches/slicer_cal_bench.sv && vvp -n build/cosim/slicer_cal_bench.vvp > /dev/null 2>&1 && echo 1 || echo 0'`
if $built = 0
  echo Error: build/cosim/slicer_cal_bench.vvp is missing or older than its sources or does not load (make cosim)
  quit 1
end

let tstart = 0.95e-9
stop when time > $&tstart
tran 10p 1u 0 20p
let n = length(time)
let tnow = time[n-1]
let vhalf = v(vdd)[n-1]/2
set saturated = 0

* Jobs: 1 raw offset at code 0, 2 search, 3 residual at the found code, 4 and 5
* offsets at two codes 4 apart for the trim step. The step runs last, which
* shortens the waits for a word edge before the other two searches.
foreach case 0 1 2 3
  if $case = 0
    let bias = 0
    set jobs = ( 1 2 3 )
  end
  if $case = 1
    let bias = 0.02
    set jobs = ( 2 3 )
  end
  if $case = 2
    let bias = -0.02
    set jobs = ( 2 3 )
  end
  if $case = 3
    let bias = 0
    set jobs = ( 4 5 )
  end

  foreach job $jobs
    if $job = 2
      * ---- slicer_cal search, inputs at the deliberate offset only
      let half = bias/2
      alter vhalfp dc = $&half
      let half = -bias/2
      alter vhalfn dc = $&half
      alter vhold dc = 0
      let level = 2*vhalf
      alter vsearch dc = $&level
      let tlimit = tnow + 20e-9
      let vhigh = 1.5*vhalf
      delete all
      stop when v(busy) > $&vhigh
      stop when time > $&tlimit
      resume
      let n = length(time)
      let tnow = time[n-1]
      let running = v(busy)[n-1] gt vhalf
      if running = 0
        echo Error: slicer_cal did not start a search
        quit 1
      end
      alter vsearch dc = 0
      let tlimit = tnow + 240e-9
      delete all
      stop when v(done) > $&vhalf
      stop when time > $&tlimit
      resume
      let n = length(time)
      let tnow = time[n-1]
      let finished = v(done)[n-1] gt vhalf
      if finished = 0
        echo Error: slicer_cal did not finish its search
        quit 1
      end

      * settled trim lines at the next step start
      let tstart = 1e-9*floor(1e9*(tnow - 0.95e-9) + 1) + 0.95e-9
      if tstart - tnow < 0.1e-9
        let tstart = tstart + 1e-9
      end
      delete all
      stop when time > $&tstart
      resume
      let n = length(time)
      let tnow = time[n-1]
      let code = (v(trim0)[n-1] gt vhalf) + 2*(v(trim1)[n-1] gt vhalf)
      let code = code + 4*(v(trim2)[n-1] gt vhalf) + 8*(v(trim3)[n-1] gt vhalf)
      let code = code + 16*(v(trim4)[n-1] gt vhalf) - 32*(v(trim5)[n-1] gt vhalf)
      let u = code + 32
      let failed = v(fail)[n-1] gt vhalf
      let ends = (u eq 0) + (u eq 63)
      if failed ne ends
        echo Error: slicer_cal reports fail $&failed at trim code $&code
        quit 1
      end
      if failed > 0
        set saturated = 1
      end
    else
      * ---- bisection range and trim code of this job
      if $job = 1
        let lo = -0.064
        let hi = 0.064
        let steps = 7
        let ut = 32
      end
      if $job = 3
        let lo = -0.016
        let hi = 0.016
        let steps = 7
      end
      if $job = 4
        let ulow = u0 - 2
        if ulow < 0
          let ulow = 0
        end
        if ulow > 59
          let ulow = 59
        end
        let lo = -0.024
        let hi = 0.024
        let steps = 6
        let ut = ulow
      end
      if $job = 5
        let lo = -0.024
        let hi = 0.024
        let steps = 6
        let ut = ulow + 4
      end
      if $job = 3
        alter vhold dc = 0
      else
        let level = 2*vhalf*(ut - 2*floor(ut/2))
        alter vcode0 dc = $&level
        let level = 2*vhalf*(floor(ut/2) - 2*floor(ut/4))
        alter vcode1 dc = $&level
        let level = 2*vhalf*(floor(ut/4) - 2*floor(ut/8))
        alter vcode2 dc = $&level
        let level = 2*vhalf*(floor(ut/8) - 2*floor(ut/16))
        alter vcode3 dc = $&level
        let level = 2*vhalf*(floor(ut/16) - 2*floor(ut/32))
        alter vcode4 dc = $&level
        let level = 2*vhalf*(1 - floor(ut/32))
        alter vcode5 dc = $&level
        let level = 2*vhalf
        alter vhold dc = $&level
      end

      * ---- bisection on the differential input
      let count = 0
      while count < steps
        let count = count + 1
        let mid = (lo + hi)/2
        let half = (mid + bias)/2
        alter vhalfp dc = $&half
        let half = -(mid + bias)/2
        alter vhalfn dc = $&half
        let ones = 0
        foreach after 1.2e-9 2.2e-9 3e-9
          let tread = tstart + $after
          delete all
          stop when time > $&tread
          resume
          let n = length(time)
          let ones = ones + (v(q)[n-1] gt vhalf)
        end
        let tnow = time[n-1]
        let tstart = tstart + 3e-9
        if ones > 1
          let hi = mid
        else
          let lo = mid
        end
      end
    end

    if $job = 1
      let raw = 500*(lo + hi)
    end
    if $job = 3
      let resid = 500*(lo + hi)
    end
    if $job = 4
      let thlow = 500*(lo + hi)
    end
    if $job = 5
      let trimstep = (thlow - 500*(lo + hi))/4
    end
  end

  if $case = 0
    let u0 = u
    let resabs = abs(resid)
    echo raw_offset_mv = $&raw
    echo trim_code = $&code
    echo offset_mv = $&resabs
    echo residual_mv = $&resid
  end
  if $case = 1
    let resabs = abs(resid)
    echo trim_code_pos = $&code
    echo offset_pos_mv = $&resabs
  end
  if $case = 2
    let resabs = abs(resid)
    echo trim_code_neg = $&code
    echo offset_neg_mv = $&resabs
  end
  if $case = 3
    echo step_mv = $&trimstep
  end
end
echo saturated = $saturated
.endc

.end
