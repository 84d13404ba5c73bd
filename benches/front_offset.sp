front_offset: front end closed around the offset loop, operating point over mismatch
* ------------------------------------------------------------------------------
* front_offset.sp    Offset loop's railed flag and residual over mismatch
* ------------------------------------------------------------------------------

.include spice/front.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

vla_en  la_en   0  {vdd}
vhold   hold    0  0
vcal    cal     0  0
vcalb   calb    0  {vdd}
vtrim   trim    0  0

* Clocks held low keep the four samplers in reset, a static load on the bus
vclock  clock   0  0

* ------------------------------------------------------------------------------
* Photocurrent and front end
* ------------------------------------------------------------------------------

* At DC the photodiode network is a series resistance behind a current
* source, so the photocurrent enters the pad directly.
iph     0       in     dc 0
iref    vbench  iref   50u

xfront  in  iref  clock clock clock clock
+       trim trim trim trim trim trim  trim trim trim trim trim trim
+       trim trim trim trim trim trim  trim trim trim trim trim trim
+       la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd 0  front

rpi      ib_pi   0  10k   $ interpolator bias input
crailed  railed  0  10f   $ sequencer input

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point at each mean photocurrent
* ------------------------------------------------------------------------------

foreach level 0 20 100
  let mean = $level * 1e-6
  alter iph dc = mean
  op

  let railed        = v(railed) / v(vdd)
  let slicer_offset = 1e3 * (v(xfront.slp) - v(xfront.sln))
  let loop_vcap     = v(xfront.xdcoc.vcap)
  let cascode_bias  = v(xfront.xtia.cascode_bias)
  echo "railed_$level = $&railed"
  echo "slicer_offset_mv_$level = $&slicer_offset"
  echo "loop_vcap_v_$level = $&loop_vcap"
  echo "front_cascode_bias_v_$level = $&cascode_bias"
end
.endc

.end
