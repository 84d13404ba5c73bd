channel bench, input network and package trace loss
* ------------------------------------------------------------------------------
* channel.sp    Input network and package trace loss
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice

* ------------------------------------------------------------------------------
* Supplies and pad bias
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* Holds every pad at 0.9 V, the level assumed for the TIA input
vbias bias 0 0.9

* ------------------------------------------------------------------------------
* Photocurrent into 1 kOhm, victim lit
* ------------------------------------------------------------------------------

i1 0 j1 dc 0 ac 0
i2 0 j2 dc 0 ac 1
i3 0 j3 dc 0 ac 0

xnetwork j1 j2 j3 pad1 pad2 pad3 vss network

xpad1 pad1 vdd vss esd_pad
xpad2 pad2 vdd vss esd_pad
xpad3 pad3 vdd vss esd_pad

rload1 pad1 bias 1k
rload2 pad2 bias 1k
rload3 pad3 bias 1k

* ------------------------------------------------------------------------------
* Photocurrent into 1 kOhm, aggressor 1 lit
* ------------------------------------------------------------------------------

ia1 0 ja1 dc 0 ac 1
ia2 0 ja2 dc 0 ac 0
ia3 0 ja3 dc 0 ac 0

xnetwork_a ja1 ja2 ja3 pada1 pada2 pada3 vss network

xpada1 pada1 vdd vss esd_pad
xpada2 pada2 vdd vss esd_pad
xpada3 pada3 vdd vss esd_pad

rloada1 pada1 bias 1k
rloada2 pada2 bias 1k
rloada3 pada3 bias 1k

* ------------------------------------------------------------------------------
* Trace alone in 50 Ohm
* ------------------------------------------------------------------------------

* Source of 2 V so that v(t50_out2) reads S21 directly
vt50 t50_source 0 dc 0 ac 2
rt50_source t50_source t50_in2 50

xtrace50 t50_in1 t50_in2 t50_in3 t50_out1 t50_out2 t50_out3 vss package_trace

rt50_in1  t50_in1  0 50
rt50_in3  t50_in3  0 50
rt50_out1 t50_out1 0 50
rt50_out2 t50_out2 0 50
rt50_out3 t50_out3 0 50

* ------------------------------------------------------------------------------
* Trace alone in its own Z0
* ------------------------------------------------------------------------------

* 82 Ohm from the trace's L and C per metre

vtz0 tz0_source 0 dc 0 ac 2
rtz0_source tz0_source tz0_in2 82

xtrace_z0 tz0_in1 tz0_in2 tz0_in3 tz0_out1 tz0_out2 tz0_out3 vss package_trace

rtz0_in1  tz0_in1  0 82
rtz0_in3  tz0_in3  0 82
rtz0_out1 tz0_out1 0 82
rtz0_out2 tz0_out2 0 82
rtz0_out3 tz0_out3 0 82

* ------------------------------------------------------------------------------
* Capacitance at the pad
* ------------------------------------------------------------------------------

* Network alone, neighbours loaded as above
vnet cn_pad2 bias dc 0 ac 1

xnetwork_c cn_j1 cn_j2 cn_j3 cn_pad1 cn_pad2 cn_pad3 vss network

xpadc1 cn_pad1 vdd vss esd_pad
xpadc3 cn_pad3 vdd vss esd_pad

rloadc1 cn_pad1 bias 1k
rloadc3 cn_pad3 bias 1k

* Pad cell alone
vpadc cp_pad bias dc 0 ac 1
xpadc cp_pad vdd vss esd_pad

.control
set num_threads=1

* Loss at 1 GHz
ac lin 1 1g 1g
let loss_1k_db       = -db((v(pad2) - v(bias))/1k)
let xtalk_1k_db      = -db((v(pada2) - v(bias))/1k)
let trace_loss_db    = -db(v(t50_out2))
let trace_loss_z0_db = -db(v(tz0_out2))
print loss_1k_db
print trace_loss_db
print trace_loss_z0_db
print xtalk_1k_db

* Capacitance at 10 MHz
ac lin 1 10meg 10meg
let c_network_ff = -imag(i(vnet))/(2*pi*10meg)/1f
let c_pad_ff     = -imag(i(vpadc))/(2*pi*10meg)/1f
let c_input_ff   = c_network_ff + c_pad_ff
print c_network_ff
print c_pad_ff
print c_input_ff
.endc

.end
