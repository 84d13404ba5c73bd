tia_ac: TIA transimpedance and bandwidth through the input network
* ------------------------------------------------------------------------------
* tia_ac.sp    TIA transimpedance, bandwidth and input resistance
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vss   vss   0  0

* Victim TIA on its own source, for its supply current
vdd2  vdd2  0  {vdd}

ib1   vdd  ib1   50u
ib2   vdd  ib2   50u
ib3   vdd  ib3   50u
iz1   vdd  iz1   50u
iz2   vdd  iz2   50u
iz3   vdd  iz3   50u
ila1  vdd  ila1  50u
ila2  vdd  ila2  50u
ila3  vdd  ila3  50u

* ------------------------------------------------------------------------------
* Photodiodes and input network
* ------------------------------------------------------------------------------

* Every photodiode carries the 20 uA average, and only the victim (lane 2) carries signal
i1  0  j1  dc 20u  ac 0
i2  0  j2  dc 20u  ac 1
i3  0  j3  dc 20u  ac 0

xnetwork  j1  j2  j3  in1  in2  in3  vss  network

* ------------------------------------------------------------------------------
* Pads and TIAs
* ------------------------------------------------------------------------------

xpad1  in1  vdd  vss  esd_pad
xpad2  in2  vdd  vss  esd_pad
xpad3  in3  vdd  vss  esd_pad

xtia1  in1  outp1  outn1  iz1  ib1  vdd   vss  tia
xtia2  in2  outp2  outn2  iz2  ib2  vdd2  vss  tia
xtia3  in3  outp3  outn3  iz3  ib3  vdd   vss  tia

* ------------------------------------------------------------------------------
* Offset loop
* ------------------------------------------------------------------------------

* Each DCOC output is a sink equal to its lane's average photocurrent
idcoc1  in1  vss  20u
idcoc2  in2  vss  20u
idcoc3  in3  vss  20u

cdcoc1  in1  vss  20f   $ DCOC output capacitance
cdcoc2  in2  vss  20f   $ DCOC output capacitance
cdcoc3  in3  vss  20f   $ DCOC output capacitance

* ------------------------------------------------------------------------------
* LA stage 1 loads
* ------------------------------------------------------------------------------

xla1  outp1  outn1  lap1  lan1  vdd  ila1  vdd  vss  la_stage
xla2  outp2  outn2  lap2  lan2  vdd  ila2  vdd  vss  la_stage
xla3  outp3  outn3  lap3  lan3  vdd  ila3  vdd  vss  la_stage

cla2_lap1  lap1  vss  40f   $ LA stage 2 input
cla2_lan1  lan1  vss  40f   $ LA stage 2 input
cla2_lap2  lap2  vss  40f   $ LA stage 2 input
cla2_lan2  lan2  vss  40f   $ LA stage 2 input
cla2_lap3  lap3  vss  40f   $ LA stage 2 input
cla2_lan3  lan3  vss  40f   $ LA stage 2 input

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op

let vcm_v     = (v(outp2) + v(outn2))/2
let offset_mv = 1000*(v(outp2) - v(outn2))
let idd_ma    = -1000*i(vdd2)

echo "vcm_v = $&vcm_v"
echo "offset_mv = $&offset_mv"
echo "idd_ma = $&idd_ma"

* ------------------------------------------------------------------------------
* Transimpedance
* ------------------------------------------------------------------------------

ac dec 50 1e6 20e9

* Low-frequency transimpedance is read at 10 MHz
let zt  = db(v(outp2) - v(outn2))
let zin = mag(v(in2))
meas ac zt_low find zt at=10e6
meas ac zin_low find zin at=10e6

let corner_level = zt_low - 3
meas ac f3db when zt=corner_level fall=1

let zt_dbohm   = zt_low
let bw_ghz     = f3db/1e9
let peaking_db = vecmax(zt) - zt_low

* The whole photocurrent reaches the pad at 10 MHz (within 1 %), so the pad
* voltage per ampere is the input resistance.
let rin_ohm = zin_low

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "rin_ohm = $&rin_ohm"
.endc

.end
