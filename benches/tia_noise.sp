tia_noise: TIA input-referred noise with the input network and its neighbours
* ------------------------------------------------------------------------------
* tia_noise.sp    TIA input-referred noise, 1 MHz to 2 GHz
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice
.include spice/front.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}
vss     vss     0  0

vla_en  la_en  0  {vdd}
vhold   hold   0  0
vcal    cal    0  0
vcalb   calb   0  {vdd}
vclock  clock  0  0
vtrim   trim   0  0

* ------------------------------------------------------------------------------
* Photodiodes and input network
* ------------------------------------------------------------------------------

* Every photodiode carries the 20 uA average, and only the victim (lane 2) carries signal
i1  0  j1  dc 20u  ac 0
i2  0  j2  dc 20u  ac 1
i3  0  j3  dc 20u  ac 0

xnetwork  j1  j2  j3  in1  in2  in3  vss  network

* ------------------------------------------------------------------------------
* Three front ends
* ------------------------------------------------------------------------------

* Bias block, pad, TIA, limiting amplifier, offset loop and samplers, so the
* offset loop sinks each lane's mean photocurrent at its settled operating point
iref1  vbench  iref1  50u
iref2  vbench  iref2  50u
iref3  vbench  iref3  50u

xfront1  in1  iref1  clock clock clock clock
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        la_en hold cal calb sd01 se901 sd1801 se2701 railed1 ib_pi1 vdd vss  front
xfront2  in2  iref2  clock clock clock clock
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        la_en hold cal calb sd02 se902 sd1802 se2702 railed2 ib_pi2 vdd vss  front
xfront3  in3  iref3  clock clock clock clock
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        trim trim trim trim trim trim  trim trim trim trim trim trim
+        la_en hold cal calb sd03 se903 sd1803 se2703 railed3 ib_pi3 vdd vss  front

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Low-frequency transimpedance
* ------------------------------------------------------------------------------

ac lin 1 10e6 10e6
let zt_low = mag(v(xfront2.tiap) - v(xfront2.tian))

* ------------------------------------------------------------------------------
* Output noise, referred to the photocurrent
* ------------------------------------------------------------------------------

* Noise counts from every resistor, diode and transistor of the deck: the
* three front ends with their bias blocks and offset loops, the photodiode
* series resistors, the trace's skin and dielectric branches and the ESD
* diodes. The bench reference currents are noiseless, and the photocurrent's
* shot noise is left out.
noise v(xfront2.tiap, xfront2.tian) i2 dec 50 1e6 2e9

* The second noise plot holds the output noise integrated over the sweep
setplot noise2
let irn_ua = 1e6*onoise_total/ac1.zt_low

echo "irn_ua = $&irn_ua"
.endc

.end
