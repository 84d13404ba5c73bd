demux: demultiplexers and divider on the lane's clock path and samplers
* ------------------------------------------------------------------------------
* demux.sp       Demultiplexers and divider on the lane's clocks
* ------------------------------------------------------------------------------

.option klu

.include benches/fixtures/clocks.spice
.include spice/div4.spice
.include spice/demux14.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
vss    vss   0     0
iref   vdd   iref  50u                                            $ bench reference current

* Only the interpolator's output is used. The others sit at vdd and carry nothing.
xbias  iref  vdd vdd vdd vdd  ib_pi  vdd vss  bias

* ------------------------------------------------------------------------------
* Sampling clocks
* ------------------------------------------------------------------------------

* Code 52, where the first lane's D0 word register failed at ss_cold. The duty-cycle
* loop and the filters start from the operating point, and at ss_cold the phases
* come within 6 ps of their settled spacing only by 9.5 ns, where the checks begin.
xclocks  ckip ckin ckqp ckqn vdd  bench_clocks

vsigni  signi  0  {vdd}
vsignq  signq  0  0
vw1     w1     0  {vdd}
vw2     w2     0  {vdd}
vw3     w3     0  {vdd}
vw4     w4     0  {vdd}
vw5     w5     0  {vdd}
vw6     w6     0  {vdd}
vw7     w7     0  {vdd}
vw8     w8     0  {vdd}
vw9     w9     0  {vdd}
vw10    w10    0  {vdd}
vw11    w11    0  {vdd}
vw12    w12    0  {vdd}
vw13    w13    0  0
vw14    w14    0  0
vw15    w15    0  0
vw16    w16    0  0

xpi   ckip ckin ckqp ckqn signi signq
+     w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+     oip oin oqp oqn ib_pi vdd vss                                   pi
xcki  oip oin ck0  ck180 vdd vss                                      cml2cmos
xckq  oqp oqn ck90 ck270 vdd vss                                      cml2cmos

cw_ck0    ck0    vss  15f   $ estimated wire load, clock route to sampler and demux
cw_ck90   ck90   vss  15f   $ estimated wire load, clock route to sampler and demux
cw_ck180  ck180  vss  15f   $ estimated wire load, clock route to sampler and demux
cw_ck270  ck270  vss  15f   $ estimated wire load, clock route to sampler and demux

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

* Slicer input 200 mV differential about vdd - 0.1 V, through the last LA stage's
* 330 Ohm. Each sampler has its own input, which moves half a period after its
* own clock edge, so its decisions are known. Bit k of a stream holds from
* (k - 1 + switch) ns to (k + switch) ns, switch 0.9, 1.15, 1.4 and 1.65 ns for
* D0, E90, D180 and E270, and the clock path puts ck0 0.2 to 0.6 ns after the
* bench clock's grid over the corners. Words (oldest first) d0 1010, e90 0110,
* d180 1001 and e270 0101 start at bit 1 and are inverted in every odd word, so
* every word bit moves at every load. The pattern repeats every 8 ns, and its
* corners are a function of time rather than source breakpoints, where the solver
* would restart at a small step.
.param hi = {vdd - 0.05}
.param lo = {vdd - 0.15}

binp_d0    inp_d0_source   0  v = pwl(time - 8n*floor(time/8n), 0, hi, 1.87n, hi, 1.93n, lo, 2.87n, lo,
+                                  2.93n, hi, 3.87n, hi, 3.93n, lo, 5.87n, lo, 5.93n, hi, 6.87n, hi, 6.93n, lo, 7.87n, lo, 7.93n, hi, 8n, hi)
binn_d0    inn_d0_source   0  v = pwl(time - 8n*floor(time/8n), 0, lo, 1.87n, lo, 1.93n, hi, 2.87n, hi,
+                                  2.93n, lo, 3.87n, lo, 3.93n, hi, 5.87n, hi, 5.93n, lo, 6.87n, lo, 6.93n, hi, 7.87n, hi, 7.93n, lo, 8n, lo)
binp_e90   inp_e90_source  0  v = pwl(time - 8n*floor(time/8n), 0, lo, 0.12n, lo, 0.18n, hi, 1.12n, hi,
+                                  1.18n, lo, 2.12n, lo, 2.18n, hi, 4.12n, hi, 4.18n, lo, 5.12n, lo, 5.18n, hi, 6.12n, hi, 6.18n, lo, 8n, lo)
binn_e90   inn_e90_source  0  v = pwl(time - 8n*floor(time/8n), 0, hi, 0.12n, hi, 0.18n, lo, 1.12n, lo,
+                                  1.18n, hi, 2.12n, hi, 2.18n, lo, 4.12n, lo, 4.18n, hi, 5.12n, hi, 5.18n, lo, 6.12n, lo, 6.18n, hi, 8n, hi)
binp_d180  inp_d180_source 0  v = pwl(time - 8n*floor(time/8n), 0, hi, 0.37n, hi, 0.43n, lo, 1.37n, lo,
+                                  1.43n, hi, 2.37n, hi, 2.43n, lo, 4.37n, lo, 4.43n, hi, 5.37n, hi, 5.43n, lo, 6.37n, lo, 6.43n, hi, 8n, hi)
binn_d180  inn_d180_source 0  v = pwl(time - 8n*floor(time/8n), 0, lo, 0.37n, lo, 0.43n, hi, 1.37n, hi,
+                                  1.43n, lo, 2.37n, lo, 2.43n, hi, 4.37n, hi, 4.43n, lo, 5.37n, lo, 5.43n, hi, 6.37n, hi, 6.43n, lo, 8n, lo)
binp_e270  inp_e270_source 0  v = pwl(time - 8n*floor(time/8n), 0, hi, 0.62n, hi, 0.68n, lo, 2.62n, lo,
+                                  2.68n, hi, 3.62n, hi, 3.68n, lo, 4.62n, lo, 4.68n, hi, 6.62n, hi, 6.68n, lo, 7.62n, lo, 7.68n, hi, 8n, hi)
binn_e270  inn_e270_source 0  v = pwl(time - 8n*floor(time/8n), 0, lo, 0.62n, lo, 0.68n, hi, 2.62n, hi,
+                                  2.68n, lo, 3.62n, lo, 3.68n, hi, 4.62n, hi, 4.68n, lo, 6.62n, lo, 6.68n, hi, 7.62n, hi, 7.68n, lo, 8n, lo)

rinp_d0    inp_d0_source    inp_d0    330   $ LA output resistance
rinn_d0    inn_d0_source    inn_d0    330   $ LA output resistance
rinp_e90   inp_e90_source   inp_e90   330   $ LA output resistance
rinn_e90   inn_e90_source   inn_e90   330   $ LA output resistance
rinp_d180  inp_d180_source  inp_d180  330   $ LA output resistance
rinn_d180  inn_d180_source  inn_d180  330   $ LA output resistance
rinp_e270  inp_e270_source  inp_e270  330   $ LA output resistance
rinn_e270  inn_e270_source  inn_e270  330   $ LA output resistance

xsd0    inp_d0   inn_d0   ck0    sd0    sd0b    vss vss vss vss vss vss  vdd vss  strongarm
xse90   inp_e90  inn_e90  ck90   se90   se90b   vss vss vss vss vss vss  vdd vss  strongarm
xsd180  inp_d180 inn_d180 ck180  sd180  sd180b  vss vss vss vss vss vss  vdd vss  strongarm
xse270  inp_e270 inn_e270 ck270  se270  se270b  vss vss vss vss vss vss  vdd vss  strongarm

cw_sd0    sd0    vss  5f   $ estimated wire load, sampler to demux
cw_se90   se90   vss  5f   $ estimated wire load, sampler to demux
cw_sd180  sd180  vss  5f   $ estimated wire load, sampler to demux
cw_se270  se270  vss  5f   $ estimated wire load, sampler to demux

* ------------------------------------------------------------------------------
* Divider and demultiplexers, as in spice/lane.spice
* ------------------------------------------------------------------------------

xdiv    ck0 clk250 clk125 frame vdd vss                                 div4
xd0     sd0   ck0   ck180 frame    frame180 d0 d2 d4 d6 vdd vss         demux14
xe90    se90  ck90  ck270 frame    frame270 e0 e2 e4 e6 vdd vss         demux14
xd180   sd180 ck180 ck0   frame180 last180  d1 d3 d5 d7 vdd vss         demux14
xe270   se270 ck270 ck90  frame270 last270  e1 e3 e5 e7 vdd vss         demux14
xidle90  vss   ck90  idle90  vdd vss  dff  m=4
xidle180 vss   ck180 idle180 vdd vss  dff  m=4
xidle270 vss   ck270 idle270 vdd vss  dff  m=4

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

* ------------------------------------------------------------------------------
* Flip-flops and their clock pins
* ------------------------------------------------------------------------------

set flops = ( xdiv.xlead     xdiv.xlag      xdiv.xframe    xdiv.xhalf
+   xd0.xretime    xd0.xshift0    xd0.xshift1    xd0.xshift2    xd0.xshift3
+   xd0.xframe     xd0.xword0     xd0.xword1     xd0.xword2     xd0.xword3
+   xe90.xretime   xe90.xshift0   xe90.xshift1   xe90.xshift2   xe90.xshift3
+   xe90.xframe    xe90.xword0    xe90.xword1    xe90.xword2    xe90.xword3
+   xd180.xretime  xd180.xshift0  xd180.xshift1  xd180.xshift2  xd180.xshift3
+   xd180.xframe   xd180.xword0   xd180.xword1   xd180.xword2   xd180.xword3
+   xe270.xretime  xe270.xshift0  xe270.xshift1  xe270.xshift2  xe270.xshift3
+   xe270.xframe   xe270.xword0   xe270.xword1   xe270.xword2   xe270.xword3 )
set flop_clock = ( ck0 ck0 ck0 ck0
+   ck180 ck0   ck0   ck0   ck0   ck180 ck180 ck180 ck180 ck180
+   ck270 ck90  ck90  ck90  ck90  ck270 ck270 ck270 ck270 ck270
+   ck0   ck180 ck180 ck180 ck180 ck0   ck0   ck0   ck0   ck0
+   ck90  ck270 ck270 ck270 ck270 ck90  ck90  ck90  ck90  ck90 )

* Data pin, its clock and the opposite phase. A change that comes before the
* opposite phase's next edge was launched by the capturing edge itself and is
* a same-edge hold, which C2MOS meets by construction.
set data = ( sd0   xd0.retimed    xd0.shift0    xd0.shift1    xd0.shift2    frame
+            xd0.next0     xd0.next1     xd0.next2     xd0.next3
+            se90  xe90.retimed   xe90.shift0   xe90.shift1   xe90.shift2   frame
+            xe90.next0    xe90.next1    xe90.next2    xe90.next3
+            sd180 xd180.retimed  xd180.shift0  xd180.shift1  xd180.shift2  frame180
+            xd180.next0   xd180.next1   xd180.next2   xd180.next3
+            se270 xe270.retimed  xe270.shift0  xe270.shift1  xe270.shift2  frame270
+            xe270.next0   xe270.next1   xe270.next2   xe270.next3
+            xdiv.clk250b  xdiv.lead     xdiv.frame_next  xdiv.half_next )
set clock = ( ck180 ck0   ck0   ck0   ck0   ck180 ck180 ck180 ck180 ck180
+             ck270 ck90  ck90  ck90  ck90  ck270 ck270 ck270 ck270 ck270
+             ck0   ck180 ck180 ck180 ck180 ck0   ck0   ck0   ck0   ck0
+             ck90  ck270 ck270 ck270 ck270 ck90  ck90  ck90  ck90  ck90
+             ck0   ck0   ck0   ck0 )
set opposite = ( ck0   ck180 ck180 ck180 ck180 ck0   ck0   ck0   ck0   ck0
+                ck90  ck270 ck270 ck270 ck270 ck90  ck90  ck90  ck90  ck90
+                ck180 ck0   ck0   ck0   ck0   ck180 ck180 ck180 ck180 ck180
+                ck270 ck90  ck90  ck90  ck90  ck270 ck270 ck270 ck270 ck270
+                ck180 ck180 ck180 ck180 )
let data_count = 44
let flop_count = 44

save vdd ck0 ck90 ck180 ck270 clk250 clk125 frame frame180 frame270
+    sd0 se90 sd180 se270 d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
let point = 0
while point lt data_count
  let point = point + 1
  set node = $data[$&point]
  save $node
end
let point = 0
while point lt flop_count
  let point = point + 1
  set flop = $flops[$&point]
  save {$flop}.master {$flop}.slave
end

tran 50p 18.5n

let vtop = vecmax(v(vdd))
let vh   = vtop / 2
let tend = vecmax(time)
let check_start = 9.5e-9
let check_end   = tend - 1.2e-9

* ------------------------------------------------------------------------------
* Clock edges
* ------------------------------------------------------------------------------

* Rising and falling half-supply crossings of each phase in the checked window
set phases = ( ck0 ck90 ck180 ck270 )
let phase = 0
while phase lt 4
  let phase = phase + 1
  set clock_node = $phases[$&phase]
  let {$clock_node}_rise = vector(40)
  let {$clock_node}_fall = vector(40)
  let {$clock_node}_rises = 0
  let {$clock_node}_falls = 0
  let start = check_start
  while start lt check_end
    meas tran edge when v($clock_node)=$&vh rise=1 from=$&start
    if edge lt check_end
      let {$clock_node}_rise[{$clock_node}_rises] = edge
      let {$clock_node}_rises = {$clock_node}_rises + 1
    end
    let start = edge + 0.2e-9
  end
  let start = check_start
  while start lt check_end
    meas tran edge when v($clock_node)=$&vh fall=1 from=$&start
    if edge lt check_end
      let {$clock_node}_fall[{$clock_node}_falls] = edge
      let {$clock_node}_falls = {$clock_node}_falls + 1
    end
    let start = edge + 0.2e-9
  end
end

* ------------------------------------------------------------------------------
* Storage nodes
* ------------------------------------------------------------------------------

* A C2MOS master holds from its clock's rising edge, a slave from its falling
* edge. Each must then stand within 10 % of a rail.
let storage_fail = 0
let storage_worst = 0
let storage_checks = 0
set storage_worst_node = none
let storage_worst_time = 0
let storage_worst_level = 0

let point = 0
while point lt flop_count
  let point = point + 1
  set flop = $flops[$&point]
  set clock_node = $flop_clock[$&point]

  let stage = 0
  while stage lt 2
    let stage = stage + 1
    if stage eq 1
      set node = {$flop}.master
      set edge_kind = rise
    else
      set node = {$flop}.slave
      set edge_kind = fall
    end

    let node_worst = 0
    let node_time = 0
    let node_level = 0
    let edge_count = {$clock_node}_{$edge_kind}s
    let index = 0
    while index lt edge_count
      let edge = {$clock_node}_{$edge_kind}[index]
      meas tran level find v($node) at=$&edge
      let short = min(level, vtop - level) / vtop
      let storage_checks = storage_checks + 1
      if short gt node_worst
        let node_worst = short
        let node_time = edge * 1e9
        let node_level = level
      end
      let index = index + 1
    end

    if node_worst gt 0.1
      let storage_fail = storage_fail + 1
      echo "short of a rail: $node at $&node_level V near $&node_time ns"
    end
    if node_worst gt storage_worst
      let storage_worst = node_worst
      let storage_worst_time = node_time
      let storage_worst_level = node_level
      set storage_worst_node = $node
    end
  end
end

* 88 nodes see about 8 edges each, so fewer checks mean a broken edge search.
if storage_checks lt 500
  let storage_fail = 88
end

* ------------------------------------------------------------------------------
* Capture margins
* ------------------------------------------------------------------------------

* The data vector's end points are set opposite to their neighbours, so a pin
* that stays still reads as the time to the end of the run and no measure can
* fail.
let setup_ps  = 1e6
let hold_ps   = 1e6
let margin_ps = 1e6
let same_edge_hold_ps = 1e6
let checks = 0
let worst_time = 0
set worst_pin = none

let point = 0
while point lt data_count
  let point = point + 1
  set data_node     = $data[$&point]
  set clock_node    = $clock[$&point]
  set opposite_node = $opposite[$&point]

  let pin = v($data_node)
  let final = length(pin) - 1
  let pin[0] = vtop * (pin[2] lt vh)
  let pin[1] = pin[0]
  let pin[final - 1] = vtop * (pin[final - 2] lt vh)
  let pin[final] = pin[final - 1]

  let edge_count = {$clock_node}_rises
  let index = 0
  while index lt edge_count
    let edge = {$clock_node}_rise[index]
    meas tran data_before when pin=$&vh cross=last from=0 to=$&edge
    meas tran data_after when pin=$&vh cross=1 from=$&edge
    meas tran opposite_edge when v($opposite_node)=$&vh rise=1 from=$&edge
    let setup = (edge - data_before) * 1e12
    let hold  = (data_after - edge) * 1e12
    if data_after lt opposite_edge
      let same_edge_hold_ps = min(same_edge_hold_ps, hold)
      let hold = 1e6
    end
    let setup_ps = min(setup_ps, setup)
    let hold_ps  = min(hold_ps, hold)
    let checks = checks + 1
    if min(setup, hold) lt margin_ps
      let margin_ps = min(setup, hold)
      set worst_pin = $data_node
      let worst_time = edge
    end
    let index = index + 1
  end
end

* 44 pins see about 8 edges each, so fewer checks mean a broken edge search.
if checks lt 250
  let margin_ps = 0
end

* ------------------------------------------------------------------------------
* Samplers clear of their input changes
* ------------------------------------------------------------------------------

* Every sampler clock edge must lie at least 250 ps from its input's changes,
* or the decisions that the words are judged against are not known.
compose switch_ns values 0.9 1.15 1.4 1.65
let sampler_clear_ps = 1e6
let phase = 0
while phase lt 4
  let phase = phase + 1
  set clock_node = $phases[$&phase]
  let edge_count = {$clock_node}_rises
  let index = 0
  while index lt edge_count
    let offset = {$clock_node}_rise[index] * 1e9 - switch_ns[phase - 1]
    let fraction = offset - floor(offset)
    let sampler_clear_ps = min(sampler_clear_ps, 1e3 * min(fraction, 1 - fraction))
    let index = index + 1
  end
end

* ------------------------------------------------------------------------------
* Words
* ------------------------------------------------------------------------------

* A word loaded after a clk250 rise is read at the next one, where the logic
* takes it. It holds the four decisions of each stream whose D0 edges lie 4 to
* 1 ns before the ck0 edge that raised clk250: d[k] is the k-th data decision
* in time, and e[k] lies between d[k] and d[k+1].
compose pattern values 1 0 1 0  0 1 1 0  1 0 0 1  0 1 0 1
set outputs = ( d0 e0 d1 e1 d2 e2 d3 e3 d4 e4 d5 e5 d6 e6 d7 e7 )

* The clock path puts the first clk250 rise after this between 9.2 and 9.8 ns.
let word_start = check_start - 1.2e-9

let errors = 0
let words = 0
let clk250_period_error = 0
let start = word_start
while start lt tend - 4.1e-9
  meas tran clk250_edge when v(clk250)=$&vh rise=1 from=$&start
  let start = clk250_edge + 1e-9
  if clk250_edge lt tend - 4.1e-9
    meas tran read_time when v(clk250)=$&vh rise=1 from=$&start
    let clk250_period_error = max(clk250_period_error, abs(read_time - clk250_edge - 4e-9))
    let launch_from = clk250_edge - 0.6e-9
    meas tran launch when v(ck0)=$&vh rise=1 from=$&launch_from
    let words = words + 1

    let bit = 0
    while bit lt 16
      let stream = bit - 4 * floor(bit / 4)
      let decision = floor(bit / 4)
      let sample_time = launch * 1e9 - 4 + decision + 0.25 * stream
      let sample = floor(sample_time - switch_ns[stream])
      let inverted = floor(sample / 4) - 2 * floor(sample / 8)
      let expected = abs(pattern[4 * stream + sample - 4 * floor(sample / 4)] - inverted)
      let bit = bit + 1
      set output = $outputs[$&bit]
      meas tran level find v($output) at=$&read_time
      let errors = errors + abs((level gt vh) - expected)
    end
  end
end

let words_ok = (errors lt 0.5) * (words gt 1.5) * (clk250_period_error lt 20e-12) * (sampler_clear_ps gt 250)

* ------------------------------------------------------------------------------
* Output delay after clk250 and clk125 skew
* ------------------------------------------------------------------------------

* Every crossing of every output between one clk250 rise and the next counts,
* where the output moved.
let delay_min = 1e3
let delay_max = -1e3
let clk125_skew = 0

let start = word_start
while start lt tend - 4.1e-9
  meas tran window_start when v(clk250)=$&vh rise=1 from=$&start
  let start = window_start + 1e-9
  let window_end = min(window_start + 4e-9, tend - 10e-12)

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
let storage_worst_pct = storage_worst * 100
let worst_ns = worst_time * 1e9

echo "least margin at $worst_pin near $&worst_ns ns, $&checks edges checked"
echo "$&words words read, $&errors bits wrong"
echo "worst storage node $storage_worst_node at $&storage_worst_level V near $&storage_worst_time ns, $&storage_checks edges checked"
echo "margin_ps = $&margin_ps"
echo "margin_setup_ps = $&setup_ps"
echo "margin_hold_ps = $&hold_ps"
echo "same_edge_hold_ps = $&same_edge_hold_ps"
echo "storage_fail = $&storage_fail"
echo "storage_worst_pct = $&storage_worst_pct"
echo "words_ok = $&words_ok"
echo "word_errors = $&errors"
echo "sampler_clear_ps = $&sampler_clear_ps"
echo "out_delay_min_ns = $&out_delay_min_ns"
echo "out_delay_max_ns = $&out_delay_max_ns"
echo "clk125_skew_ps = $&clk125_skew_ps"
.endc

.end
