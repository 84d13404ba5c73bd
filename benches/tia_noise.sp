tia_noise: TIA input-referred noise with the input network
* ------------------------------------------------------------------------------
* tia_noise.sp    TIA input-referred noise, 1 MHz to 2 GHz
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vss   vss   0  0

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
xtia2  in2  outp2  outn2  iz2  ib2  vdd   vss  tia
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
* Low-frequency transimpedance
* ------------------------------------------------------------------------------

ac lin 1 10e6 10e6
let zt_low = mag(v(outp2) - v(outn2))

* ------------------------------------------------------------------------------
* Output noise, referred to the photocurrent
* ------------------------------------------------------------------------------

* Noise counts from every resistor, diode and transistor of the deck: the
* three TIAs, the photodiode series resistors, the trace's skin and dielectric
* branches, the ESD diodes and the LA stage 1 loads. The bench current sources
* are noiseless, so the bias block, the DCOC and the photocurrent's shot noise
* are left out.
noise v(outp2,outn2) i2 dec 50 1e6 2e9

* The second noise plot holds the output noise integrated over the sweep
setplot noise2
let irn_ua = 1e6*onoise_total/ac1.zt_low

echo "irn_ua = $&irn_ua"
.endc

.end
