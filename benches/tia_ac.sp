tia_ac: TIA transimpedance, bandwidth, loop gain, input pole and lag through the input network
* ------------------------------------------------------------------------------
* tia_ac.sp    TIA response, loop gain, input pole and lag
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice
.include spice/front.spice
.include benches/fixtures/front_ends.spice

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------

* Holds and drives stay open until the control section alters them
chold_zero   xfront2.xtia.feedback  0                 1e-30
chold_input  in2                    0                 1e-30
idrive_p     0                      xfront2.tiap      dc 0  ac 0
idrive_n     xfront2.tian           0                 dc 0  ac 0

* 10 uA photocurrent step, small beside the TIA's linear range
istep        0                      j2                dc 0  pulse(0 10u 200p 10p 10p 4n 8n)

.options klu

.control
set num_threads=1
option noinit

save v(xfront2.tiap) v(xfront2.tian) v(xfront2.xtia.feedback) v(in2) v(j2)

* ------------------------------------------------------------------------------
* Transimpedance and response shape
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

* Group delay from 50 MHz, clear of the offset loop, to the -3 dB point
let phase = cph(v(xfront2.tiap) - v(xfront2.tian))
let delay = -deriv(phase)/(2*pi)
meas ac delay_max max delay from=50e6 to=$&f3db
meas ac delay_min min delay from=50e6 to=$&f3db

let delay_spread_ps = 1e12*(delay_max - delay_min)
echo "delay_spread_ps = $&delay_spread_ps"

* ------------------------------------------------------------------------------
* Lag
* ------------------------------------------------------------------------------

* The pair's drain current into the zero node sees Mf and the node's
* capacitance in parallel, so the node's response to the output falls 3 dB at
* the lag gm(Mf)/C.
let zero_gain  = db(v(xfront2.xtia.feedback)/(v(xfront2.tiap) - v(xfront2.tian)))
meas ac zero_low find zero_gain at=10e6
let zero_level = zero_low - 3
meas ac fzero when zero_gain=zero_level fall=1

let zero_ghz = fzero/1e9
echo "zero_ghz = $&zero_ghz"

* ------------------------------------------------------------------------------
* Input conductance, with and without the feedback
* ------------------------------------------------------------------------------

* At 10 MHz the whole photocurrent enters the TIA pin, and the input
* capacitance takes under 1 % of it, in quadrature.
let vin_mag = mag(v(in2))
meas ac rin_ohm find vin_mag at=10e6

* Carry figures across plots as variables
set rin_value  = "$&rin_ohm"
set zero_value = "$&zero_ghz"

* Hold the zero node at AC ground, so the feedback current stands still and
* the input keeps only the common gate and its own capacitance. Reading the
* capacitance with the feedback held avoids dividing by a small difference.
alter chold_zero = 1
ac dec 50 1e6 20e9

let hold_mag  = mag(v(in2))
let hold_imag = imag(1/v(j2))
meas ac rin_held   find hold_mag  at=10e6
meas ac y_held     find hold_imag at=200e6
alter chold_zero = 1e-30

let rin_ohm      = $rin_value
let gate_ms      = 1e3/rin_held
let feedback_ms  = 1e3/rin_ohm - gate_ms
let loop_gain    = feedback_ms/gate_ms
let cin_f        = y_held/(2*pi*200e6)
let cin_ff       = 1e15*cin_f
let pole_ghz     = 1e-9/(2*pi*rin_ohm*cin_f)
let zero_to_pole = $zero_value/pole_ghz

echo "gate_ms = $&gate_ms"
echo "feedback_ms = $&feedback_ms"
echo "loop_gain = $&loop_gain"
echo "cin_ff = $&cin_ff"
echo "pole_ghz = $&pole_ghz"
echo "zero_to_pole = $&zero_to_pole"

* ------------------------------------------------------------------------------
* Output pole
* ------------------------------------------------------------------------------

* Input at AC ground, so no feedback reaches the outputs, and a differential
* current into them with the first LA stage as load
alter chold_input = 1
alter @i2[acmag] = 0
alter @idrive_p[acmag] = 0.5
alter @idrive_n[acmag] = 0.5
ac dec 50 1e6 50e9

let zout = db(v(xfront2.tiap) - v(xfront2.tian))
meas ac zout_low find zout at=10e6
let zout_level = zout_low - 3
meas ac fout when zout=zout_level fall=1

let out_pole_ghz = fout/1e9
echo "out_pole_ghz = $&out_pole_ghz"

alter chold_input = 1e-30
alter @i2[acmag] = 1
alter @idrive_p[acmag] = 0
alter @idrive_n[acmag] = 0

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------

tran 1p 2.2n

* The first point is the operating point
let vcm_v     = (v(xfront2.tiap)[0] + v(xfront2.tian)[0])/2
let offset_mv = 1000*(v(xfront2.tiap)[0] - v(xfront2.tian)[0])

echo "vcm_v = $&vcm_v"
echo "offset_mv = $&offset_mv"

let vd = v(xfront2.tiap) - v(xfront2.tian)
meas tran v_start avg vd from=100p to=195p
meas tran v_final avg vd from=1.9n to=2.2n

let step     = (vd - v_start)/(v_final - v_start)
let settling = abs(step - 1)
meas tran step_peak  max step from=200p to=2.2n
meas tran t_settle   when settling=0.02 cross=last
meas tran tail_error max settling from=1.9n to=2.2n

* A step still moving in the window that sets its final value puts the last
* crossing inside that window. Leave both figures undefined when the window
* strays by a quarter of the band, so that their echo fails the run.
if tail_error < 0.005
  let overshoot_pct = 100*(step_peak - 1)
  let settle_ps     = 1e12*(t_settle - 200p)
end

echo "overshoot_pct = $&overshoot_pct"
echo "settle_ps = $&settle_ps"
.endc

.end
