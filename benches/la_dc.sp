la_dc: limiting-amplifier chain DC transfer and levels
* ------------------------------------------------------------------------------
* la_dc.sp    LA chain transfer curve, swing and input range
* ------------------------------------------------------------------------------

.param vcm_tia = 1.3
.param rout_tia = 300

* ------------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

* Ammeters, one a stage
vsup1  vdd  vdd1  0
vsup2  vdd  vdd2  0
vsup3  vdd  vdd3  0

i1   vdd  ib1  50u
i2   vdd  ib2  50u
i3   vdd  ib3  50u

ven    en    0  {vdd}
vcal   cal   0  0
vcalb  calb  0  {vdd}

* ------------------------------------------------------------------------------
* TIA output as a source
* ------------------------------------------------------------------------------

* The differential source floats between tp and tn, and the two equal
* resistors hold its midpoint at the common-mode source.
vcm    cm   0   {vcm_tia}
vdiff  tp   tn  0
rcmp   cm   tp  1meg
rcmn   cm   tn  1meg

* TIA output impedance
rtiap  tp  inp  {rout_tia}
rtian  tn  inn  {rout_tia}

* ------------------------------------------------------------------------------
* Chain and slicer-input loads
* ------------------------------------------------------------------------------

x1  inp  inn  a1p  a1n  en  ib1  vdd1  vss  la_stage  wneg=2.5 wn=20 nfn=4 lload=1.7
x2  a1p  a1n  a2p  a2n  en  ib2  vdd2  vss  la_stage
x3  a2p  a2n  outp outn en  ib3  vdd3  vss  la_stage  wload=2.85 lload=0.94 mtail=16 wneg=2

xcal  outp  outn  cal  calb  vdd  vss  calsw

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op

let supply    = v(vdd)
let vcm_level = v(cm)
set supply_v    = "$&supply"
set vcm_level_v = "$&vcm_level"
let i1_ma = i(vsup1) * 1e3
let i2_ma = i(vsup2) * 1e3
let i3_ma = i(vsup3) * 1e3
let ib1_v = v(ib1)
let cm1_below_vdd_mv = (v(vdd) - (v(a1p) + v(a1n)) / 2) * 1e3
let cm_below_vdd_mv  = (v(vdd) - (v(outp) + v(outn)) / 2) * 1e3
let offset_mv        = (v(outp) - v(outn)) * 1e3

echo "i1_ma = $&i1_ma"
echo "i2_ma = $&i2_ma"
echo "i3_ma = $&i3_ma"
echo "ib1_v = $&ib1_v"
echo "cm1_below_vdd_mv = $&cm1_below_vdd_mv"
echo "cm_below_vdd_mv = $&cm_below_vdd_mv"
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------------------
* Transfer curve
* ------------------------------------------------------------------------------

dc vdiff -0.4 0.4 0.001

let vout   = v(outp) - v(outn)
let vout1  = v(a1p) - v(a1n)
let vtop   = vecmax(vout)
let vbot   = vecmin(vout)
let swing_mv  = (vtop - vbot) * 1e3
let swing1_mv = (vecmax(vout1) - vecmin(vout1)) * 1e3
let level_lo  = vbot + 0.1 * (vtop - vbot)
let level_hi  = vbot + 0.9 * (vtop - vbot)

meas dc in_lo find v-sweep when vout=level_lo cross=1
meas dc in_hi find v-sweep when vout=level_hi cross=1

let linear_in_mv = (in_hi - in_lo) * 1e3
let cm_sat_below_vdd_mv = (v(vdd)[0] - (v(outp)[0] + v(outn)[0]) / 2) * 1e3

echo "swing_mv = $&swing_mv"
echo "swing1_mv = $&swing1_mv"
echo "linear_in_mv = $&linear_in_mv"
echo "cm_sat_below_vdd_mv = $&cm_sat_below_vdd_mv"

* Model table, differential input and output in V
wrdata la_dc.txt vout

* ------------------------------------------------------------------------------
* Stage 1 input common-mode range
* ------------------------------------------------------------------------------

* The range is where stage 1's gain stays within 1 dB of its gain at
* vcm_tia, from steps of -2 and +2 mV at each common mode. The sweep
* stops at vdd, so a maximum equal to vdd means the range reaches it.
dc vcm 0.5 $supply_v 0.01 vdiff -0.002 0.002 0.004

let points   = length(v(cm)) / 2
let last     = points - 1
let first_up = points
let end_up   = 2 * points - 1
let vout1    = v(a1p) - v(a1n)
let cm_sweep = v(cm)[0,$&last]
let gain1    = (vout1[$&first_up,$&end_up] - vout1[0,$&last]) / 0.004
let nominal  = vecmax(gain1 * (abs(cm_sweep - $vcm_level_v) lt 0.005))
let within   = gain1 ge (nominal * 0.891)
let cm_in_min_v = vecmin(cm_sweep + 10 * (1 - within))
let cm_in_max_v = vecmax(cm_sweep * within)
let gain1_db    = db(nominal)

echo "gain1_db = $&gain1_db"
echo "cm_in_min_v = $&cm_in_min_v"
echo "cm_in_max_v = $&cm_in_max_v"
.endc

.end
