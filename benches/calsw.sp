calsw: slicer-input residual during calibration with data on
* ------------------------------------------------------------------------------
* calsw.sp    Calibration short with live data at stage 1
* ------------------------------------------------------------------------------

.param vcm_tia   = 1.3
.param rout_tia  = 300
.param swing_tia = 0.08
.param keep_on   = 0

* ------------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

i1   vdd  ib1  50u
i2   vdd  ib2  50u
i3   vdd  ib3  50u

* Stages 1 and 2 turn off at 1 ns, then calsw closes at 1.5 ns. The
* residual is taken from 5 ns, after the switching transient has settled.
* keep_on = 1 leaves stages 1 and 2 running, for comparison.
ven12  en12  0  pwl(0 {vdd} 1n {vdd} 1.1n {keep_on*vdd})
ven3   en3   0  {vdd}
vcal   cal   0  pwl(0 0 1.5n 0 1.6n {vdd})
vcalb  calb  0  pwl(0 {vdd} 1.5n {vdd} 1.6n 0)

* ------------------------------------------------------------------------------
* TIA output with data
* ------------------------------------------------------------------------------

* PRBS7 at 2 Gb/s, 80 mV pp differential, 100 ps ramps (60 ps 20-80 %)
vtp  tp  0  pwl(
+ 0 {vcm_tia-swing_tia/4}  3n {vcm_tia-swing_tia/4}  3.1n {vcm_tia+swing_tia/4}
+ 3.5n {vcm_tia+swing_tia/4}  3.6n {vcm_tia-swing_tia/4}  6n {vcm_tia-swing_tia/4}
+ 6.1n {vcm_tia+swing_tia/4}  7n {vcm_tia+swing_tia/4}  7.1n {vcm_tia-swing_tia/4}
+ 9n {vcm_tia-swing_tia/4}  9.1n {vcm_tia+swing_tia/4}  9.5n {vcm_tia+swing_tia/4}
+ 9.6n {vcm_tia-swing_tia/4}  10n {vcm_tia-swing_tia/4}  10.1n {vcm_tia+swing_tia/4}
+ 10.5n {vcm_tia+swing_tia/4}  10.6n {vcm_tia-swing_tia/4}  12n {vcm_tia-swing_tia/4}
+ 12.1n {vcm_tia+swing_tia/4}  14n {vcm_tia+swing_tia/4}  14.1n {vcm_tia-swing_tia/4}
+ 15n {vcm_tia-swing_tia/4}  15.1n {vcm_tia+swing_tia/4}  15.5n {vcm_tia+swing_tia/4}
+ 15.6n {vcm_tia-swing_tia/4}  17n {vcm_tia-swing_tia/4}  17.1n {vcm_tia+swing_tia/4}
+ 17.5n {vcm_tia+swing_tia/4}  17.6n {vcm_tia-swing_tia/4}  18n {vcm_tia-swing_tia/4}
+ 18.1n {vcm_tia+swing_tia/4}  19n {vcm_tia+swing_tia/4}  19.1n {vcm_tia-swing_tia/4})
vtn  tn  0  pwl(
+ 0 {vcm_tia+swing_tia/4}  3n {vcm_tia+swing_tia/4}  3.1n {vcm_tia-swing_tia/4}
+ 3.5n {vcm_tia-swing_tia/4}  3.6n {vcm_tia+swing_tia/4}  6n {vcm_tia+swing_tia/4}
+ 6.1n {vcm_tia-swing_tia/4}  7n {vcm_tia-swing_tia/4}  7.1n {vcm_tia+swing_tia/4}
+ 9n {vcm_tia+swing_tia/4}  9.1n {vcm_tia-swing_tia/4}  9.5n {vcm_tia-swing_tia/4}
+ 9.6n {vcm_tia+swing_tia/4}  10n {vcm_tia+swing_tia/4}  10.1n {vcm_tia-swing_tia/4}
+ 10.5n {vcm_tia-swing_tia/4}  10.6n {vcm_tia+swing_tia/4}  12n {vcm_tia+swing_tia/4}
+ 12.1n {vcm_tia-swing_tia/4}  14n {vcm_tia-swing_tia/4}  14.1n {vcm_tia+swing_tia/4}
+ 15n {vcm_tia+swing_tia/4}  15.1n {vcm_tia-swing_tia/4}  15.5n {vcm_tia-swing_tia/4}
+ 15.6n {vcm_tia+swing_tia/4}  17n {vcm_tia+swing_tia/4}  17.1n {vcm_tia-swing_tia/4}
+ 17.5n {vcm_tia-swing_tia/4}  17.6n {vcm_tia+swing_tia/4}  18n {vcm_tia+swing_tia/4}
+ 18.1n {vcm_tia-swing_tia/4}  19n {vcm_tia-swing_tia/4}  19.1n {vcm_tia+swing_tia/4})

* TIA output impedance
rtiap  tp  inp  {rout_tia}
rtian  tn  inn  {rout_tia}

cw_inp  inp  vss  5f   $ estimated wire load
cw_inn  inn  vss  5f   $ estimated wire load

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

x1  inp  inn  a1p  a1n  en12  ib1  vdd  vss  la_stage  wneg=2.5
x2  a1p  a1n  a2p  a2n  en12  ib2  vdd  vss  la_stage
x3  a2p  a2n  outp outn en3   ib3  vdd  vss  la_stage  wload=2.85 lload=0.94 mtail=16 wneg=2

cw_a1p  a1p  vss  5f   $ estimated wire load
cw_a1n  a1n  vss  5f   $ estimated wire load
cw_a2p  a2p  vss  5f   $ estimated wire load
cw_a2n  a2n  vss  5f   $ estimated wire load

* ------------------------------------------------------------------------------
* Slicer-input loads
* ------------------------------------------------------------------------------

xcal  outp  outn  cal  calb  vdd  vss  calsw

* StrongARM inputs, until spice/strongarm.spice exists
csa_d0p    outp  vss  10f
csa_d0n    outn  vss  10f
csa_e90p   outp  vss  10f
csa_e90n   outn  vss  10f
csa_d180p  outp  vss  10f
csa_d180n  outn  vss  10f
csa_e270p  outp  vss  10f
csa_e270n  outn  vss  10f

* DCOC sense inputs
cdcoc_p  outp  vss  10f
cdcoc_n  outn  vss  10f

cw_outp  outp  vss  30f   $ estimated wire load, bus to four slicers and the DCOC
cw_outn  outn  vss  30f   $ estimated wire load, bus to four slicers and the DCOC

* ------------------------------------------------------------------------------
* Closed switch alone, 1 mV across it
* ------------------------------------------------------------------------------

vron_cm   ron_cm  0       1.7
vron_p    ron_p   ron_cm  0.0005
vron_n    ron_cm  ron_n   0.0005
vron_en   ron_en  0       {vdd}
vron_enb  ron_enb 0       0

xron  ron_p  ron_n  ron_en  ron_enb  vdd  vss  calsw

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Closed resistance over the slicer common-mode window
* ------------------------------------------------------------------------------

dc vron_cm 1.55 1.85 0.01

let ron = 0.001 / abs(i(vron_p))
let ron_min_ohm = vecmin(ron)
let ron_max_ohm = vecmax(ron)
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_max_ohm = $&ron_max_ohm"

* ------------------------------------------------------------------------------
* Calibration with stages 1 and 2 off
* ------------------------------------------------------------------------------

tran 2p 20n

let vslicer = v(outp) - v(outn)
meas tran slicer_max max vslicer from=5n to=20n
meas tran slicer_min min vslicer from=5n to=20n
meas tran input_max  max v(inp) from=5n to=20n
meas tran input_min  min v(inp) from=5n to=20n

let residual_mv = max(abs(slicer_max), abs(slicer_min)) * 1e3
let input_pp_mv = 2 * (input_max - input_min) * 1e3
echo "residual_mv = $&residual_mv"
echo "input_pp_mv = $&input_pp_mv"

* ------------------------------------------------------------------------------
* Stages 1 and 2 left on, for comparison
* ------------------------------------------------------------------------------

alterparam keep_on = 1
reset
tran 2p 20n

let vslicer_live = v(outp) - v(outn)
meas tran live_max max vslicer_live from=5n to=20n
meas tran live_min min vslicer_live from=5n to=20n

let residual_live_mv = max(abs(live_max), abs(live_min)) * 1e3
echo "residual_live_mv = $&residual_live_mv"
.endc

.end
