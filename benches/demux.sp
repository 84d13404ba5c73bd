demux: four 1:4 demultiplexers and the clock divider, capture margin and framing
* ------------------------------------------------------------------------------
* demux.sp       Demultiplexers and divider at 1 GHz
* ------------------------------------------------------------------------------

.option klu

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}
vss  vss  0  0

* ------------------------------------------------------------------------------
* Sampling clocks, 1 GHz, 250 ps apart
* ------------------------------------------------------------------------------

* ck0 rises at 0.1 ns, 40 ps ramps, 100 Ohm source
vck0    ck0_src    0  pulse(0 {vdd} 80p  40p 40p 460p 1n)
vck90   ck90_src   0  pulse(0 {vdd} 330p 40p 40p 460p 1n)
vck180  ck180_src  0  pulse({vdd} 0 80p  40p 40p 460p 1n)
vck270  ck270_src  0  pulse({vdd} 0 330p 40p 40p 460p 1n)

rck0    ck0_src    ck0    100
rck90   ck90_src   ck90   100
rck180  ck180_src  ck180  100
rck270  ck270_src  ck270  100

* StrongARM clock inputs, until spice/strongarm.spice exists
csa_ck0    ck0    vss  20f
csa_ck90   ck90   vss  20f
csa_ck180  ck180  vss  20f
csa_ck270  ck270  vss  20f

cw_ck0    ck0    vss  15f   $ estimated wire load
cw_ck90   ck90   vss  15f   $ estimated wire load
cw_ck180  ck180  vss  15f   $ estimated wire load
cw_ck270  ck270  vss  15f   $ estimated wire load

* ------------------------------------------------------------------------------
* Sampler outputs
* ------------------------------------------------------------------------------

* Stream words (oldest bit first): d0 1010, e90 0110, d180 1001, e270 0101,
* inverted in every odd word so that each output moves at each load.
* Samples 0 to 3 change 150 ps after their own clock edge, samples 4 to 9
* change 250 ps after it.
vsa_d0   sa_d0   0  pwl(
+ 0 {vdd}  1.23n {vdd}  1.27n 0  2.23n 0
+ 2.27n {vdd}  3.23n {vdd}  3.27n 0  5.33n 0
+ 5.37n {vdd}  6.33n {vdd}  6.37n 0  7.33n 0
+ 7.37n {vdd}  9.33n {vdd}  9.37n 0)
vsa_e90  sa_e90  0  pwl(
+ 0 {vdd}  0.48n {vdd}  0.52n 0  1.48n 0
+ 1.52n {vdd}  3.48n {vdd}  3.52n 0  4.58n 0
+ 4.62n {vdd}  5.58n {vdd}  5.62n 0  7.58n 0
+ 7.62n {vdd}  8.58n {vdd}  8.62n 0  9.58n 0
+ 9.62n {vdd})
vsa_d180 sa_d180 0  pwl(
+ 0 0  0.73n 0  0.77n {vdd}  1.73n {vdd}
+ 1.77n 0  3.73n 0  3.77n {vdd}  4.83n {vdd}
+ 4.87n 0  5.83n 0  5.87n {vdd}  7.83n {vdd}
+ 7.87n 0  8.83n 0  8.87n {vdd}  9.83n {vdd}
+ 9.87n 0)
vsa_e270 sa_e270 0  pwl(
+ 0 0  1.98n 0  2.02n {vdd}  2.98n {vdd}
+ 3.02n 0  3.98n 0  4.02n {vdd}  6.08n {vdd}
+ 6.12n 0  7.08n 0  7.12n {vdd}  8.08n {vdd}
+ 8.12n 0  10.08n 0  10.12n {vdd})

* SR latch output resistance
rsa_d0    sa_d0    din_d0    1k
rsa_e90   sa_e90   din_e90   1k
rsa_d180  sa_d180  din_d180  1k
rsa_e270  sa_e270  din_e270  1k

cw_din_d0    din_d0    vss  2f   $ estimated wire load
cw_din_e90   din_e90   vss  2f   $ estimated wire load
cw_din_d180  din_d180  vss  2f   $ estimated wire load
cw_din_e270  din_e270  vss  2f   $ estimated wire load

* ------------------------------------------------------------------------------
* Divider and demultiplexers
* ------------------------------------------------------------------------------

.include spice/div4.spice
.include spice/demux14.spice

xdiv    ck0  clk250  clk125  frame  vdd vss  div4

xd0     din_d0    ck0    ck180  frame     frame180   d0 d2 d4 d6  vdd vss  demux14
xe90    din_e90   ck90   ck270  frame     frame270   e0 e2 e4 e6  vdd vss  demux14
xd180   din_d180  ck180  ck0    frame180  spare180   d1 d3 d5 d7  vdd vss  demux14
xe270   din_e270  ck270  ck90   frame270  spare270   e1 e3 e5 e7  vdd vss  demux14

cw_frame     frame     vss  3f   $ estimated wire load
cw_frame180  frame180  vss  3f   $ estimated wire load
cw_frame270  frame270  vss  3f   $ estimated wire load

* Start the divider one ck0 cycle before clk250 rises. The control section
* reads the phase back from clk250 and does not assume it.
.ic v(xdiv.xlead.slave)=0 v(xdiv.xlag.slave)={vdd}

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------

* clock-tree root buffers
cin_clk250  clk250  vss  5f
cin_clk125  clk125  vss  5f
cw_clk250   clk250  vss  10f   $ estimated wire load
cw_clk125   clk125  vss  10f   $ estimated wire load

cin_d0  d0  vss  2f   $ deser flip-flop input
cw_d0   d0  vss  3f   $ estimated wire load
cin_d1  d1  vss  2f   $ deser flip-flop input
cw_d1   d1  vss  3f   $ estimated wire load
cin_d2  d2  vss  2f   $ deser flip-flop input
cw_d2   d2  vss  3f   $ estimated wire load
cin_d3  d3  vss  2f   $ deser flip-flop input
cw_d3   d3  vss  3f   $ estimated wire load
cin_d4  d4  vss  2f   $ deser flip-flop input
cw_d4   d4  vss  3f   $ estimated wire load
cin_d5  d5  vss  2f   $ deser flip-flop input
cw_d5   d5  vss  3f   $ estimated wire load
cin_d6  d6  vss  2f   $ deser flip-flop input
cw_d6   d6  vss  3f   $ estimated wire load
cin_d7  d7  vss  2f   $ deser flip-flop input
cw_d7   d7  vss  3f   $ estimated wire load
cin_e0  e0  vss  2f   $ deser flip-flop input
cw_e0   e0  vss  3f   $ estimated wire load
cin_e1  e1  vss  2f   $ deser flip-flop input
cw_e1   e1  vss  3f   $ estimated wire load
cin_e2  e2  vss  2f   $ deser flip-flop input
cw_e2   e2  vss  3f   $ estimated wire load
cin_e3  e3  vss  2f   $ deser flip-flop input
cw_e3   e3  vss  3f   $ estimated wire load
cin_e4  e4  vss  2f   $ deser flip-flop input
cw_e4   e4  vss  3f   $ estimated wire load
cin_e5  e5  vss  2f   $ deser flip-flop input
cw_e5   e5  vss  3f   $ estimated wire load
cin_e6  e6  vss  2f   $ deser flip-flop input
cw_e6   e6  vss  3f   $ estimated wire load
cin_e7  e7  vss  2f   $ deser flip-flop input
cw_e7   e7  vss  3f   $ estimated wire load

.control
set num_threads=1

* only the pins that the measures read
save vdd ck0 ck90 ck180 ck270 clk250 clk125 frame frame180 frame270 spare180 spare270
+    din_d0 din_e90 din_d180 din_e270 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+    xd0.retimed xe90.retimed xd180.retimed xe270.retimed
+    xd0.shift0 xd0.shift1 xd0.shift2 xe90.shift0 xe90.shift1 xe90.shift2
+    xd180.shift0 xd180.shift1 xd180.shift2 xe270.shift0 xe270.shift1 xe270.shift2
+    xd0.next0 xd0.next1 xd0.next2 xd0.next3 xe90.next0 xe90.next1 xe90.next2 xe90.next3
+    xd180.next0 xd180.next1 xd180.next2 xd180.next3 xe270.next0 xe270.next1 xe270.next2 xe270.next3
+    xdiv.frame_next xdiv.half_next xdiv.clk250b xdiv.lead
tran 50p 10.2n

let vtop = vecmax(v(vdd))
let vh   = vtop / 2
let tend = vecmax(time)

* ------------------------------------------------------------------------------
* Capture margins
* ------------------------------------------------------------------------------

* Each flip-flop's data pin against its clock pin, at every rising clock edge
* from 1.5 ns to 1 ns before the end of the run. The data vector is flipped at
* both ends, so a pin that stays still reads as the time to the end of the run
* and no measure can fail. Kind 1 crosses clock phases, kind 0 shifts on one
* edge and has no setup to speak of.
set data  = ( din_d0    xd0.retimed    frame     frame180  xd0.next0    xd0.next1    xd0.next2    xd0.next3
+             din_e90   xe90.retimed   frame     frame270  xe90.next0   xe90.next1   xe90.next2   xe90.next3
+             din_d180  xd180.retimed  spare180  xd180.next0  xd180.next1  xd180.next2  xd180.next3
+             din_e270  xe270.retimed  spare270  xe270.next0  xe270.next1  xe270.next2  xe270.next3
+             xdiv.frame_next  xdiv.half_next
+             xd0.shift0    xd0.shift1    xd0.shift2    xe90.shift0   xe90.shift1   xe90.shift2
+             xd180.shift0  xd180.shift1  xd180.shift2  xe270.shift0  xe270.shift1  xe270.shift2
+             xdiv.clk250b  xdiv.lead )
set clock = ( ck180     ck0            ck180     ck0       ck180        ck180        ck180        ck180
+             ck270     ck90           ck270     ck90      ck270        ck270        ck270        ck270
+             ck0       ck180          ck180     ck0          ck0          ck0          ck0
+             ck90      ck270          ck270     ck90         ck90         ck90         ck90
+             ck0              ck0
+             ck0           ck0           ck0           ck90          ck90          ck90
+             ck180         ck180         ck180         ck270         ck270         ck270
+             ck0           ck0 )
compose kind values 1 1 1 1 1 1 1 1  1 1 1 1 1 1 1 1  1 1 1 1 1 1 1  1 1 1 1 1 1 1
+                   0 0  0 0 0 0 0 0  0 0 0 0 0 0  0 0

let setup_ps  = 1e6
let hold_ps   = 1e6
let margin_ps = 1e6
let same_edge_hold_ps = 1e6
let checks = 0
set worst_pin = none

let point = 0
while point lt length(kind)
  let crossing = kind[point]
  let point = point + 1
  set data_node  = $data[$&point]
  set clock_node = $clock[$&point]

  let pin = v($data_node)
  let final = length(pin) - 1
  let pin[0] = vtop * (pin[0] lt vh)
  let pin[1] = pin[0]
  let pin[final] = vtop * (pin[final] lt vh)

  let start = 1.5e-9
  while start lt tend - 2e-9
    meas tran clock_edge when v($clock_node)=$&vh rise=1 from=$&start
    meas tran data_before when pin=$&vh cross=last from=0 to=$&clock_edge
    meas tran data_after when pin=$&vh cross=1 from=$&clock_edge to=$&tend
    if crossing gt 0
      let setup_ps = min(setup_ps, (clock_edge - data_before) * 1e12)
      let hold_ps  = min(hold_ps, (data_after - clock_edge) * 1e12)
      let checks = checks + 1
      if min(setup_ps, hold_ps) lt margin_ps
        let margin_ps = min(setup_ps, hold_ps)
        set worst_pin = $data_node
      end
    else
      let same_edge_hold_ps = min(same_edge_hold_ps, (data_after - clock_edge) * 1e12)
    end
    let start = clock_edge + 0.5e-9
  end
end

* 30 pins see about 7 edges each, so fewer checks mean a broken edge search.
if checks lt 180
  let margin_ps = 0
end

* ------------------------------------------------------------------------------
* Words
* ------------------------------------------------------------------------------

* Outputs d0 to d7 hold D0 and D180 samples in time order, e0 to e7 hold E90
* and E270. Pattern order: D0, D180, E90, E270, each inverted in odd words.
compose pattern values 1 0 1 0  1 0 0 1  0 1 1 0  0 1 0 1
set outputs = ( d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 )

meas tran clk250_first  when v(clk250)=$&vh rise=2
meas tran clk250_second when v(clk250)=$&vh rise=3
let period_error = abs(clk250_second - clk250_first - 4e-9)
let errors = period_error gt 20e-12

let word = 0
while word lt 2
  let word = word + 1
  let clk250_edge = clk250_first + word * 4e-9 - 4e-9
  let first_sample = floor((clk250_edge - 0.1e-9) / 1e-9) - 4
  let read_time = clk250_edge + 1.8e-9

  let bit = 0
  while bit lt 16
    let stream = 2 * floor(bit / 8) + bit - 2 * floor(bit / 2)
    let sample = first_sample + floor((bit - 8 * floor(bit / 8)) / 2)
    let index = 4 * stream + sample - 4 * floor(sample / 4)
    let inverted = floor(sample / 4) - 2 * floor(sample / 8)
    let expected = abs(pattern[index] - inverted)
    let bit = bit + 1
    set output = $outputs[$&bit]
    meas tran level find v($output) at=$&read_time
    let errors = errors + abs((level gt vh) - expected)
  end
end

let words_ok = errors lt 0.5

* ------------------------------------------------------------------------------
* Output delay after clk250 and clk125 skew
* ------------------------------------------------------------------------------

* Every crossing of every output between one clk250 rise and the next counts.
* The first word after the start holds unknown bits, so an output may stay
* still there, and the window is only searched where the output moved.
let delay_min = 1e3
let delay_max = -1e3
let clk125_skew = 0

let word = 0
while word lt 2
  let word = word + 1
  let window_start = clk250_first + word * 4e-9 - 4e-9
  let window_end = min(window_start + 4e-9, tend)

  let bit = 0
  while bit lt 16
    let bit = bit + 1
    set output = $outputs[$&bit]
    meas tran output_high max v($output) from=$&window_start to=$&window_end
    meas tran output_low  min v($output) from=$&window_start to=$&window_end
    if (output_high gt vh) * (output_low lt vh) gt 0
      meas tran first_change when v($output)=$&vh cross=1 from=$&window_start to=$&window_end
      meas tran last_change when v($output)=$&vh cross=last from=$&window_start to=$&window_end
      let delay_min = min(delay_min, first_change - window_start)
      let delay_max = max(delay_max, last_change - window_start)
    end
  end

  let search = window_start - 0.5e-9
  meas tran clk125_edge when v(clk125)=$&vh cross=1 from=$&search
  let clk125_skew = max(clk125_skew, abs(clk125_edge - window_start))
end

* Nothing moved: print failing figures rather than the start values.
if delay_max lt 0
  let delay_min = 0
  let delay_max = 1e3
end

let out_delay_min_ns = delay_min * 1e9
let out_delay_max_ns = delay_max * 1e9
let clk125_skew_ps = clk125_skew * 1e12

echo "least margin at $worst_pin, $&checks edges checked"
echo "margin_ps = $&margin_ps"
echo "margin_setup_ps = $&setup_ps"
echo "margin_hold_ps = $&hold_ps"
echo "same_edge_hold_ps = $&same_edge_hold_ps"
echo "words_ok = $&words_ok"
echo "out_delay_min_ns = $&out_delay_min_ns"
echo "out_delay_max_ns = $&out_delay_max_ns"
echo "clk125_skew_ps = $&clk125_skew_ps"
.endc

.end
