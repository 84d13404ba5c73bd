tia_ac: TIA transimpedance, bandwidth, input pole and zero through the input network
* ------------------------------------------------------------------------------
* tia_ac.sp    TIA transimpedance, bandwidth, input pole and zero
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice
.include spice/front.spice
.include benches/fixtures/front_ends.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op

let vcm_v     = (v(xfront2.tiap) + v(xfront2.tian))/2
let offset_mv = 1000*(v(xfront2.tiap) - v(xfront2.tian))

echo "vcm_v = $&vcm_v"
echo "offset_mv = $&offset_mv"

* ------------------------------------------------------------------------------
* Transimpedance
* ------------------------------------------------------------------------------

ac dec 50 1e6 20e9

* Read the low-frequency level at 10 MHz, fifty times the offset loop's unity gain
let zt  = db(v(xfront2.tiap) - v(xfront2.tian))
meas ac zt_low find zt at=10e6

let corner_level = zt_low - 3
meas ac f3db when zt=corner_level fall=1

let zt_dbohm   = zt_low
let bw_ghz     = f3db/1e9
let peaking_db = vecmax(zt) - zt_low

echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* ------------------------------------------------------------------------------
* Zero
* ------------------------------------------------------------------------------

* The pair's drain current into the zero node sees Mf and Cf in parallel, so
* the zero node's response to the output falls 3 dB at gm(Mf)/Cf.
let zero_gain  = db(v(xfront2.xtia.feedback)/(v(xfront2.tiap) - v(xfront2.tian)))
meas ac zero_low find zero_gain at=10e6
let zero_level = zero_low - 3
meas ac fzero when zero_gain=zero_level fall=1

let zero_ghz = fzero/1e9
echo "zero_ghz = $&zero_ghz"

* ------------------------------------------------------------------------------
* Input resistance and input pole
* ------------------------------------------------------------------------------

* The input admittance is Y = jwC + g0 + G h, with g0 the common gate and G h
* the feedback. The zero node's response to the input, normalised at 10 MHz,
* is h with every lag of the loop. At 500 MHz, Re Y - 1/R = G (Re h - 1)
* gives G and then C, with no model of the lags.
let vin_mag   = mag(v(j2))
let yin       = 1/v(j2)
let loop      = v(xfront2.xtia.feedback)/v(in2)
let loop_low  = mag(loop)
let yin_real  = real(yin)
let yin_imag  = imag(yin)
let h_real    = real(loop)
let h_imag    = imag(loop)

meas ac rin_ohm   find vin_mag  at=10e6
meas ac loop_dc   find loop_low at=10e6
meas ac y_real    find yin_real at=500e6
meas ac y_imag    find yin_imag at=500e6
meas ac h_re      find h_real   at=500e6
meas ac h_im      find h_imag   at=500e6

let omega        = 2*pi*500e6
let feedback_s   = (y_real - 1/rin_ohm)/(h_re/loop_dc - 1)
let cin_f        = (y_imag - feedback_s*h_im/loop_dc)/omega

let cin_ff       = 1e15*cin_f
let feedback_ms  = 1e3*feedback_s
let gate_ms      = 1e3/rin_ohm - feedback_ms
let pole_ghz     = 1e-9/(2*pi*rin_ohm*cin_f)
let zero_to_pole = zero_ghz/pole_ghz

echo "cin_ff = $&cin_ff"
echo "feedback_ms = $&feedback_ms"
echo "gate_ms = $&gate_ms"
echo "pole_ghz = $&pole_ghz"
echo "zero_to_pole = $&zero_to_pole"
.endc

.end
