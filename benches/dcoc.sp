dcoc: offset loop start-up, range, hold, railed flag and loop gain
* ------------------------------------------------------------------------------
* dcoc.sp    Offset loop closed around TIA and LA chain
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice

* ------------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------------

vdd     vdd     0        {vdd}
vsdcoc  vdd     vdddcoc  0

ila1    vdd     la1ib    50u
ila2    vdd     la2ib    50u
ila3    vdd     la3ib    50u
idcoc   vdd     dcocib   50u

* Each TIA on its own constant-gm bias, as in the front
xtia_bias   tiaib   tiazero   vdd  0  gm_bias
xagg1_bias  agg1ib  agg1zero  vdd  0  gm_bias
xagg3_bias  agg3ib  agg3zero  vdd  0  gm_bias

ven     en      0        {vdd}
vcal    cal     0        0
vcalb   calb    0        {vdd}

* Hold is a static control, so its 100 ns edge only saves simulation time.
vhold   holdsrc 0        pwl(0 0 360u 0 360.1u {vdd} 370u {vdd} 370.1u 0)
rhold   holdsrc hold     1k

* ------------------------------------------------------------------------------
* Mean photocurrent
* ------------------------------------------------------------------------------

* Start-up at 20 uA, dark, full scale, dark, a 10 uA step under hold, beyond
* each end of the range, then dark and full scale with an input offset. No
* photodiode sources current, so -110 uA stands in for a TIA offset beyond the
* 70 uA source.
iph2    0  j2  dc 20u pwl(0 20u 120u 20u 120.1u 0 200u 0 200.1u 100u 280u 100u 280.1u 0
+                         362u 0 362.1u 10u 380u 10u 380.1u 210u 460u 210u 460.1u -110u 600u -110u
+                         600.1u 0 720u 0 720.1u 100u 840u 100u)
iph1    0  j1  dc 0
iph3    0  j3  dc 0

* TIA offset at 4 sigma of the linear split's 13 uA, past the mismatch run's
* -36 to +18 uA, +52 uA and -52 uA in the dark, then -52 uA and +52 uA at
* full scale
ioffset 0  pad2  dc 0 pwl(0 0 600u 0 600.1u 52u 660u 52u 660.1u -52u 780u -52u 780.1u 52u 840u 52u)

* ------------------------------------------------------------------------------
* Input network, pads and TIAs
* ------------------------------------------------------------------------------

xnet    j1  j2  j3  pad1  pad2  pad3  0  network

xpad1   pad1  vdd  0  esd_pad
xpad2   pad2  vdd  0  esd_pad
xpad3   pad3  vdd  0  esd_pad

xtia    pad2  tiap   tian   tiazero   tiaib   vdd  0  tia
xagg1   pad1  agg1p  agg1n  agg1zero  agg1ib  vdd  0  tia
xagg3   pad3  agg3p  agg3n  agg3zero  agg3ib  vdd  0  tia

cw_tiap  tiap  0  10f   $ estimated wire load, TIA to LA, 100 um
cw_tian  tian  0  10f   $ estimated wire load, TIA to LA, 100 um

* Aggressor LA stage 1 inputs
cla_agg1p  agg1p  0  20f
cla_agg1n  agg1n  0  20f
cla_agg3p  agg3p  0  20f
cla_agg3n  agg3n  0  20f

* ------------------------------------------------------------------------------
* LA chain and slicer-input loads
* ------------------------------------------------------------------------------

xla1    tiap  tian  la1p  la1n  en   la1ib  vdd  0  la_stage  wneg=2.5
xla2    la1p  la1n  la2p  la2n  en   la2ib  vdd  0  la_stage
xla3    la2p  la2n  slp   sln   vdd  la3ib  vdd  0  la_stage  wload=2.85 lload=0.94 mtail=16 wneg=2

xcal    slp  sln  cal  calb  vdd  0  calsw

* StrongARM inputs, until spice/strongarm.spice exists
csa_d0p    slp  0  10f
csa_d0n    sln  0  10f
csa_e90p   slp  0  10f
csa_e90n   sln  0  10f
csa_d180p  slp  0  10f
csa_d180n  sln  0  10f
csa_e270p  slp  0  10f
csa_e270n  sln  0  10f

cw_slp  slp  0  15f   $ estimated wire load, slicer bus to four samplers
cw_sln  sln  0  15f   $ estimated wire load, slicer bus to four samplers

* ------------------------------------------------------------------------------
* Offset loop
* ------------------------------------------------------------------------------

* The loop opens here for .ac, where 1 GH passes only DC and 1 F carries the
* injection into the sense inputs. The transient shrinks both to nothing.
lbreakp  slp    senp  1e9
lbreakn  sln    senn  1e9
vinjp    injp   0     dc 0 ac  0.5
vinjn    injn   0     dc 0 ac -0.5
cinjp    injp   senp  1
cinjn    injn   senn  1

vicor   pad2  icor  0
xdcoc   senp  senn  icor  hold  railed  dcocib  vdddcoc  0  dcoc

crailed  railed  0  10f   $ sequencer input

.ic v(xdcoc.vcap)=0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Loop gain across the range
* ------------------------------------------------------------------------------

* The worst unity-gain frequency and phase margin of five photocurrents. A
* loop whose low-frequency gain is not negative feedback reports 0 margin.
set ugf_worst = 0
set pm_worst  = 360
foreach mean 0 20u 50u 70u 100u
  alter iph2 dc=$mean
  ac dec 10 10 100meg
  let loop  = -(v(slp) - v(sln)) / (v(senp) - v(senn))
  let gain  = mag(loop)
  let phase = 180 / pi * cph(loop)
  let ugf_at   = 1e12   $ a failed measure leaves figures that fail their rows
  let phase_at = -360
  meas ac ugf_at   when gain=1 fall=1
  meas ac phase_at find phase at=ugf_at
  meas ac phase_lf find phase at=10
  let margin = 180 + phase_at
  if abs(phase_lf) > 90
    let margin = 0
  end
  echo "loop at $mean A: unity gain $&ugf_at Hz, margin $&margin deg"
  if ugf_at > $ugf_worst
    set ugf_worst = "$&ugf_at"
  end
  if margin < $pm_worst
    set pm_worst = "$&margin"
  end
end
let ugf_khz = $ugf_worst / 1e3
let pm_deg  = $pm_worst
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* ------------------------------------------------------------------------------
* Operating point at 20 uA
* ------------------------------------------------------------------------------

alter lbreakp=1e-12
alter lbreakn=1e-12
alter cinjp=1e-18
alter cinjn=1e-18
alter iph2 dc=20u

op
let supply_ua = i(vsdcoc) * 1e6
echo "supply_ua = $&supply_ua"

* ------------------------------------------------------------------------------
* Steps from a discharged capacitor
* ------------------------------------------------------------------------------

tran 200n 840u

let offset = v(slp) - v(sln)
let level  = v(railed) / v(vdd)

meas tran start_final find offset at=119u
let deviation = abs(offset - start_final)
meas tran start_last when deviation=5m fall=last from=0 to=119u
let settle_us = start_last * 1e6
let start_ok = 0
if abs(start_final) < 10m
  if settle_us < 100
    let start_ok = 1
  end
end
echo "settle_us = $&settle_us"
echo "start_ok = $&start_ok"

meas tran dark_first find offset at=199u
meas tran full_scale find offset at=279u
meas tran dark_again find offset at=359u
set dark_first = "$&dark_first"
set dark_again = "$&dark_again"
let err100_mv = 1e3 * abs(full_scale)
echo "err100_mv = $&err100_mv"

meas tran railed_dark_first max level from=170u to=199u
meas tran railed_full       max level from=250u to=279u
meas tran railed_dark_again max level from=330u to=359u
set railed_dark_first = "$&railed_dark_first"
set railed_dark_again = "$&railed_dark_again"
let railed_100 = railed_full
echo "railed_100 = $&railed_100"

* Capacitor voltage over the first microsecond of the step under hold
meas tran vcap_before find v(xdcoc.vcap) at=362u
meas tran vcap_after  find v(xdcoc.vcap) at=363u
meas tran icor_before find i(vicor) at=362u
meas tran icor_after  find i(vicor) at=363u
let hold_droop_mv = 1e3 * abs(vcap_after - vcap_before)
let hold_icor_ua  = 1e6 * abs(icor_after - icor_before)
echo "hold_droop_mv = $&hold_droop_mv"
echo "hold_icor_ua = $&hold_icor_ua"

meas tran railed_over  find level at=459u
meas tran railed_under find level at=599u
let railed_high = railed_over
let railed_low  = railed_under
echo "railed_high = $&railed_high"
echo "railed_low = $&railed_low"

* Correction range's ends, with the loop driven past each
meas tran icor_over  find i(vicor) at=459u
meas tran icor_under find i(vicor) at=599u
let icor_max_ua    = 1e6 * icor_over
let icor_source_ua = -1e6 * icor_under
echo "icor_max_ua = $&icor_max_ua"
echo "icor_source_ua = $&icor_source_ua"

* Settled error and railed flag with the input offset, each over the last
* 20 us of its 60 us step
meas tran dark_positive find offset at=659u
meas tran dark_negative find offset at=719u
meas tran full_negative find offset at=779u
meas tran full_positive find offset at=839u
let err0_positive_mv   = 1e3 * abs(dark_positive)
let err0_negative_mv   = 1e3 * abs(dark_negative)
let err100_negative_mv = 1e3 * abs(full_negative)
let err100_positive_mv = 1e3 * abs(full_positive)
echo "err0_positive_mv = $&err0_positive_mv"
echo "err0_negative_mv = $&err0_negative_mv"
echo "err100_negative_mv = $&err100_negative_mv"
echo "err100_positive_mv = $&err100_positive_mv"

meas tran railed_dark_positive max level from=640u to=659u
meas tran railed_dark_negative max level from=700u to=719u
meas tran railed_full_negative max level from=760u to=779u
meas tran railed_full_positive max level from=820u to=839u
let railed0_positive   = railed_dark_positive
let railed0_negative   = railed_dark_negative
let railed100_negative = railed_full_negative
let railed100_positive = railed_full_positive
echo "railed0_positive = $&railed0_positive"
echo "railed0_negative = $&railed0_negative"
echo "railed100_negative = $&railed100_negative"
echo "railed100_positive = $&railed100_positive"

* ------------------------------------------------------------------------------
* Dark start from a discharged capacitor
* ------------------------------------------------------------------------------

alter @iph2[pwl] = [ 0 0 120u 0 ]
tran 200n 120u

let dark_offset = v(slp) - v(sln)
let dark_level  = v(railed) / v(vdd)
meas tran dark_final find dark_offset at=119u
let dark_deviation = abs(dark_offset - dark_final)
meas tran dark_last when dark_deviation=5m fall=last from=0 to=119u
meas tran railed_dark_start max dark_level from=90u to=119u
let dark_settle_us = dark_last * 1e6
let dark_start_ok = 0
if abs(dark_final) < 10m
  if dark_settle_us < 100
    let dark_start_ok = 1
  end
end
echo "dark_settle_us = $&dark_settle_us"
echo "dark_start_ok = $&dark_start_ok"

let err0_mv = 1e3 * abs(dark_final)
if abs($dark_first) > err0_mv / 1e3
  let err0_mv = 1e3 * abs($dark_first)
end
if abs($dark_again) > err0_mv / 1e3
  let err0_mv = 1e3 * abs($dark_again)
end
echo "err0_mv = $&err0_mv"

let railed_dark = railed_dark_start
if $railed_dark_first > railed_dark
  let railed_dark = $railed_dark_first
end
if $railed_dark_again > railed_dark
  let railed_dark = $railed_dark_again
end
echo "railed_dark = $&railed_dark"
.endc

.end
