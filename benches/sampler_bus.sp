Tabrec StrongARM kick on a bus of four samplers
* ------------------------------------------------------------------------------
* sampler_bus.sp    Kick of each sampler at the others' decision instants
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and script controls
* ------------------------------------------------------------------------------
* The script alters these sources between runs, which needs no reset. A reset
* costs over a second for each sampler.
vdd     vdd     0      {vdd}
ven_d0   en_d0   0     dc 0                                 $ 1 clocks D0
ven_e90  en_e90  0     dc 0                                 $ 1 clocks E90
ven_d180 en_d180 0     dc 0                                 $ 1 clocks D180
ven_e270 en_e270 0     dc 0                                 $ 1 clocks E270
vbamp   bamp    0      dc 0                                 $ differential data, V
vstart  start   0      dc 0                                 $ step start, ns
vfrom   from    0      dc 0                                 $ differential level before the step
vto     to      0      dc 0                                 $ differential level after the step

* ------------------------------------------------------------------------------
* LA stage 3 output and the slicer bus
* ------------------------------------------------------------------------------
* Data alternates every ns and changes between D0's and E90's decisions.
vbpat   bpat    0      pwl(0 -1 0.325n -1 0.375n 1 1.325n 1 1.375n -1 2.325n -1 2.375n 1
+ 3.325n 1 3.375n -1 4.325n -1 4.375n 1)
bbusp   lbp     0      v = {vdd-0.1} + 0.5 * (v(bamp) * v(bpat) + v(from) + (v(to) - v(from)) * min(1, max(0, (time - v(start) * 1n) / 20p)))
bbusn   lbn     0      v = {vdd-0.1} - 0.5 * (v(bamp) * v(bpat) + v(from) + (v(to) - v(from)) * min(1, max(0, (time - v(start) * 1n) / 20p)))
xrbp    lbp     busp   0    sky130_fd_pr__res_high_po  w=2.85 l=1.64      $ 330 Ohm LA load
xrbn    lbn     busn   0    sky130_fd_pr__res_high_po  w=2.85 l=1.64      $ 330 Ohm LA load
cw_busp busp    0      15f                                  $ estimated wire load, slicer bus
cw_busn busn    0      15f                                  $ estimated wire load, slicer bus

* ------------------------------------------------------------------------------
* Four samplers, clocked 250 ps apart like D0, E90, D180 and E270
* ------------------------------------------------------------------------------
* A clock runs only while its enable is 1, and its sampler sits in reset else.
vpk_d0   pk_d0   0  pulse(0 1 0.2n  40p 40p 460p 1n)
vpk_e90  pk_e90  0  pulse(0 1 0.45n 40p 40p 460p 1n)
vpk_d180 pk_d180 0  pulse(0 1 0.7n  40p 40p 460p 1n)
vpk_e270 pk_e270 0  pulse(0 1 0.95n 40p 40p 460p 1n)
bbk_d0   bk_d0   0  v = {vdd} * v(en_d0) * v(pk_d0)
bbk_e90  bk_e90  0  v = {vdd} * v(en_e90) * v(pk_e90)
bbk_d180 bk_d180 0  v = {vdd} * v(en_d180) * v(pk_d180)
bbk_e270 bk_e270 0  v = {vdd} * v(en_e270) * v(pk_e270)

.subckt busclock in out vdd vss
xp1     mid     in     vdd  vdd  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xn1     mid     in     vss  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xp2     out     mid    vdd  vdd  sky130_fd_pr__pfet_01v8  w=6   l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ cml2cmos output stand-in
xn2     out     mid    vss  vss  sky130_fd_pr__nfet_01v8  w=3   l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16  ps=7.16
.ends busclock

xbk_d0   bk_d0   ck_d0   vdd 0 busclock
xbk_e90  bk_e90  ck_e90  vdd 0 busclock
xbk_d180 bk_d180 ck_d180 vdd 0 busclock
xbk_e270 bk_e270 ck_e270 vdd 0 busclock
xb_d0    busp busn ck_d0   q_d0   qb_d0   0 0 0 0 0 0 vdd 0 strongarm
xb_e90   busp busn ck_e90  q_e90  qb_e90  0 0 0 0 0 0 vdd 0 strongarm
xb_d180  busp busn ck_d180 q_d180 qb_d180 0 0 0 0 0 0 vdd 0 strongarm
xb_e270  busp busn ck_e270 q_e270 qb_e270 0 0 0 0 0 0 vdd 0 strongarm
cw_q_d0   q_d0   0     5f                                   $ estimated wire load
cw_q_e90  q_e90  0     5f                                   $ estimated wire load
cw_q_d180 q_d180 0     5f                                   $ estimated wire load
cw_q_e270 q_e270 0     5f                                   $ estimated wire load

* ------------------------------------------------------------------------------
* Aperture and kicks
* ------------------------------------------------------------------------------
* A sampler's decision instant is its clock's crossing of vdd/2 plus the aperture
* centre, the delay after that crossing at which the zero crossing of a 400 mV
* step at the pins flips the decision. The centre is the mean of a rising and a
* falling step, which leaves out the offset, each bisected over seven rounds
* from -100 to +60 ps on D0 alone. The RC of the bus delays the pins' crossing by
* a fixed time after the source's, which the first round measures. Start the
* search early, since that delay (23 ps at ss_hot) leaves a centre near the
* clock's crossing outside a window that opens 20 ps before it. A sampler's kick is the bus less the bus of a
* run with every sampler in reset, read at the decision instants of the other
* three in cycles 2 and 3, so the data's own settling drops out.
.control
set num_threads=1

* ---- D0's clock crossing in cycle 2
alter ven_d0 dc = 1
tran 2p 1.8n 0 2p
let vh = v(vdd)[0]/2
set vh = "$&vh"
let tclock = -1
meas tran tclock when v(ck_d0)=$vh rise=2
if tclock < 0
  echo Error: no second rising edge on the bus clock ck_d0
  quit 1
end
set tclock = "$&tclock"
let tread = tclock + 450e-12
set tread = "$&tread"
destroy all

* ---- aperture centre of D0
foreach sense 1 -1
  let lo = $tclock - 100e-12
  let hi = $tclock + 60e-12
  let seen_early = 0
  let seen_late = 0
  let level = -0.2*$sense
  alter vfrom dc = $&level
  let level = 0.2*$sense
  alter vto dc = $&level
  let round = 0
  while round < 7
    let at = (lo + hi)/2
    let atns = 1e9*at
    alter vstart dc = $&atns
    tran 2p 1.8n 0 2p
    let qnow = -1
    meas tran qnow find v(q_d0) at=$tread
    if qnow < 0
      echo Error: no decision of the bus sampler D0 to read
      quit 1
    end
    if round = 0
      let busd = v(busp) - v(busn)
      let tpin = -1
      meas tran tpin when busd=0 cross=1
      if tpin < 0
        echo Error: the aperture step did not cross zero at the bus
        quit 1
      end
      let pin_delay = tpin - at
      set pin_delay = "$&pin_delay"
    end
    let early = (qnow gt $vh) eq ($sense gt 0)
    if early
      let lo = at
      let seen_early = 1
    else
      let hi = at
      let seen_late = 1
    end
    let round = round + 1
    destroy all
  end
  if seen_early = 0
    echo Error: the aperture search saw no early step
    quit 1
  end
  if seen_late = 0
    echo Error: the aperture search saw no late step
    quit 1
  end
  let centre = (lo + hi)/2 + $pin_delay - $tclock
  if $sense > 0
    set rising = "$&centre"
  else
    let both = ($rising + centre)/2
    set aperture = "$&both"
  end
end
let aperture_ps = 1e12*$aperture
echo aperture_ps = $&aperture_ps

* ---- bus voltages and clock crossings of each run, kept in one plot
alter vfrom dc = 0
alter vto dc = 0
alter vstart dc = 0
alter vbamp dc = 0.005
* vectors of the const plot outlive each run's plot
destroy all
setplot const
set keep = "$curplot"
set samplers = ( d0 e90 d180 e270 )
set dotp = ".busp"
set dotn = ".busn"
let runindex = 0
foreach run none d0 e90 d180 e270
  let index = 0
  foreach s $samplers
    let index = index + 1
    let on = index eq runindex
    alter ven_$s dc = $&on
  end
  tran 2p 3.4n 0 2p
  set crossings = ( 0 0 )
  if runindex > 0
    let t2 = -1
    let t3 = -1
    meas tran t2 when v(ck_$run)=$vh rise=2
    meas tran t3 when v(ck_$run)=$vh rise=3
    if t2 < 0
      echo Error: the bus clock of $run has no second edge
      quit 1
    end
      if t3 < 0
      echo Error: the bus clock of $run has no third edge
      quit 1
    end
    set crossings = ( $&t2 $&t3 )
  end
  linearize v(busp) v(busn)
  * on the 2 ps grid of the run
  set run_plot = "$curplot"
  setplot $keep
  let kp_$run = 0
  let kn_$run = 0
  let kp_$run = $run_plot$dotp
  let kn_$run = $run_plot$dotn
  let points = min(length(kp_$run), length(kn_$run))
  if points < 1700
    echo Error: the bus of the run of $run is missing or short
    quit 1
  end
  compose crossing_$run values $crossings
  let runindex = runindex + 1
end

* ---- kick of each sampler at the other three's decision instants
setplot $keep
let found = 0
set worstd = 0
set worstc = 0
let sindex = 0
foreach s $samplers
  let oindex = 0
  let kickp = kp_$s - kp_none
  let kickn = kn_$s - kn_none
  foreach o $samplers
    if oindex ne sindex
      let instants = crossing_$o + $aperture
      let k = floor(instants/2e-12 + 0.5)
      let d = 1000*(kickp[k[0]] - kickn[k[0]])
      let c = 500*(kickp[k[0]] + kickn[k[0]])
      let d1 = 1000*(kickp[k[1]] - kickn[k[1]])
      let c1 = 500*(kickp[k[1]] + kickn[k[1]])
      if abs(d1) > abs(d)
        let d = d1
      end
      if abs(c1) > abs(c)
        let c = c1
      end
      echo bus_kick $s at $o diff_mv $&d cm_mv $&c
      let found = found + (length(kickp) ge 1700) * (length(kickn) ge 1700)
      if abs(d) > $worstd
        let a = abs(d)
        set worstd = "$&a"
      end
      if abs(c) > $worstc
        let a = abs(c)
        set worstc = "$&a"
      end
    end
    let oindex = oindex + 1
  end
  let sindex = sindex + 1
end
if found < 12
  echo Error: only $&found of the 12 kicks were read
  quit 1
end
echo bus_kick_diff_mv = $worstd
echo bus_kick_cm_mv = $worstc
.endc

.end
