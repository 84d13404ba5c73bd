gm_bias: constant-gm TIA bias, start-up and gm times R
* ------------------------------------------------------------------------------
* gm_bias.sp    Constant-gm bias start-up and gm times R
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and loads
* ------------------------------------------------------------------------------

* DC at vdd for the operating point, a ramp from 0 for the start-up
vdd  vdd  0  dc {vdd}  pwl(0 0 10u {vdd})
vss  vss  0  0

xbias  ib  izero  vdd  vss  gm_bias

* The TIA's own terminations, each behind an ammeter
vsense_ib     ib           ib_load     0
vsense_izero  izero        izero_load  0
xib_load      ib_load      ib_load     vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=1  m=2
+             ad=0.29  as=0.29  pd=2.58  ps=2.58
xizero_load   izero_load   izero_load  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=1  m=4
+             ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* gm times R
* ------------------------------------------------------------------------------

* Both sides of the TIA's pair as one device on its tail copy of izero, the
* tail held at AC ground, so each side's gm is half the drain current per volt
xtail        tail        izero_load  vss   vss  sky130_fd_pr__nfet_01v8  w=4    l=1     m=12
+            ad=1.16  as=1.16  pd=8.58  ps=8.58
xpair        pair_drain  pair_gate   tail  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  m=12
+            ad=0.464  as=0.464  pd=3.78  ps=3.78
vsense_pair  vdd         pair_drain  0
vpair_gate   pair_gate   0           dc {vdd - 0.5}  ac 1
ctail        tail        0           1

* A load copy with the TIA's 0.5 V across it
xload     vdd    load        vss        sky130_fd_pr__res_high_po_1p41  w=1.41  l=3
vload     load   0           {vdd - 0.5}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let current_ua  = 1e6*i(vsense_izero)
let ib_ua       = 1e6*i(vsense_ib)
let load_ohm    = 0.5/i(vload)
let vdd_value   = v(vdd)
set current_value = "$&current_ua"
set load_value    = "$&load_ohm"
set supply_value  = "$&vdd_value"
echo "current_ua = $&current_ua"
echo "ib_ua = $&ib_ua"
echo "load_ohm = $&load_ohm"

ac lin 1 1e6 1e6
let gm_pair = 0.5*mag(i(vsense_pair))
let gm_r    = gm_pair*$load_value
echo "gm_r = $&gm_r"

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* Both runs start from the zero-current state, every node at 0 V. The hold
* capacitor ties pgate to the rising supply, which keeps the core off unless
* the start-up pulls it on.
tran 20n 20u
meas tran ramp_ua avg i(vsense_izero) from=19u to=20u
let ramp_error = abs(1e6*ramp_ua/$current_value - 1)
set ramp_value = "$&ramp_error"

alter @vdd[pwl] = [ 0 0 10n $supply_value ]
tran 2n 4u
meas tran step_ua avg i(vsense_izero) from=3.5u to=4u

let ramp_error = $ramp_value
let step_error = abs(1e6*step_ua/$current_value - 1)
let start_ok   = ($current_value gt 10) and (ramp_error lt 0.02) and (step_error lt 0.02)
echo "ramp_error = $&ramp_error"
echo "step_error = $&step_error"
echo "start_ok = $&start_ok"
.endc

.end
