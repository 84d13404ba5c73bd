la_ac: limiting-amplifier chain gain and bandwidth
* ------------------------------------------------------------------------------
* la_ac.sp    Three-stage LA chain into the slicer loads
* ------------------------------------------------------------------------------

.param vcm_tia = 1.3
.param rout_tia = 300

* ------------------------------------------------------------------------------
* Supplies, bias and controls
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

i1   vdd  ib1  50u
i2   vdd  ib2  50u
i3   vdd  ib3  50u

ven    en    0  {vdd}
vcal   cal   0  0
vcalb  calb  0  {vdd}

* ------------------------------------------------------------------------------
* TIA output as a source
* ------------------------------------------------------------------------------

* 1 mV differential step at 1 ns with 20 ps edges for the damping check
vtp  tp  0  dc {vcm_tia} ac  0.5 pwl(0 {vcm_tia} 1n {vcm_tia} 1.02n {vcm_tia+0.0005})
vtn  tn  0  dc {vcm_tia} ac -0.5 pwl(0 {vcm_tia} 1n {vcm_tia} 1.02n {vcm_tia-0.0005})

* TIA output impedance
rtiap  tp  inp  {rout_tia}
rtian  tn  inn  {rout_tia}

cw_inp  inp  vss  5f   $ estimated wire load
cw_inn  inn  vss  5f   $ estimated wire load

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

x1  inp  inn  a1p  a1n  en  ib1  vdd  vss  la_stage  wneg=2.5 wn=20 nfn=4 lload=1.7
x2  a1p  a1n  a2p  a2n  en  ib2  vdd  vss  la_stage
x3  a2p  a2n  outp outn en  ib3  vdd  vss  la_stage  wload=2.85 lload=0.94 mtail=16 wneg=2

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

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Small-signal response
* ------------------------------------------------------------------------------

ac dec 100 1e6 20e9

let vin_diff  = v(tp) - v(tn)
let gain      = db((v(outp) - v(outn)) / vin_diff)
let stage1    = db((v(a1p) - v(a1n)) / (v(inp) - v(inn)))
let stage2    = db((v(a2p) - v(a2n)) / (v(a1p) - v(a1n)))
let stage3    = db((v(outp) - v(outn)) / (v(a2p) - v(a2n)))

meas ac gain_db   find gain   at=1e6
meas ac gain1_db  find stage1 at=1e6
meas ac gain2_db  find stage2 at=1e6
meas ac gain3_db  find stage3 at=1e6

let corner_level = gain_db - 3
meas ac f3db when gain=corner_level fall=1

let bw_ghz     = f3db / 1e9
let peaking_db = vecmax(gain) - gain_db

* Stage 1 input capacitance a side, seen by the TIA
let admittance = (v(tp) - v(inp)) / @rtiap[resistance] / v(inp)
let susceptance = imag(admittance) / (2 * pi * frequency)
meas ac cin1_f find susceptance at=1e9
let cin1_ff = cin1_f * 1e15

echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "cin1_ff = $&cin1_ff"

* ------------------------------------------------------------------------------
* Step from a 3 kOhm source
* ------------------------------------------------------------------------------

* A high source impedance is where the negative Miller capacitance of
* stage 1 would first show as ringing.
alterparam rout_tia = 3000
reset
tran 1p 5n

let vstep = v(outp) - v(outn)
meas tran step_final find vstep at=5n
meas tran step_peak  max  vstep from=1n to=5n
meas tran step_late  pp   vstep from=4n to=5n

let overshoot_3k_pct = (step_peak - step_final) / step_final * 100
let ringing_3k_pct   = step_late / step_final * 100
echo "overshoot_3k_pct = $&overshoot_3k_pct"
echo "ringing_3k_pct = $&ringing_3k_pct"
.endc

.end
