* ------------------------------------------------------------------------------
* sampler_bus_ideal.spice    Ideal samplers with known kicks on the bus
* ------------------------------------------------------------------------------

* Each sampler holds the bus difference at its clock's crossing delayed by
* {aperture} and draws kp_ from busp and kn_ from busn while its clock is high.
* Through 330 Ohm the bus then moves by -330 kp_ and -330 kn_ at the
* decision instant 250 ps after that sampler's and by nothing at the others.

vdd      vdd      0    {vdd}
ven_d0   en_d0    0    dc 0
ven_e90  en_e90   0    dc 0
ven_d180 en_d180  0    dc 0
ven_e270 en_e270  0    dc 0
vbamp    bamp     0    dc 0
vstart   start    0    dc 0
vfrom    from     0    dc 0
vto      to       0    dc 0

vbpat   bpat    0      pwl(0 -1 0.325n -1 0.375n 1 1.325n 1 1.375n -1 2.325n -1 2.375n 1
+ 3.325n 1 3.375n -1)
bbusp   lbp     0      v = {vdd-0.1} + 0.5 * (v(bamp) * v(bpat) + v(from) + (v(to) - v(from)) * min(1, max(0, (time - v(start) * 1n) / 20p)))
bbusn   lbn     0      v = {vdd-0.1} - 0.5 * (v(bamp) * v(bpat) + v(from) + (v(to) - v(from)) * min(1, max(0, (time - v(start) * 1n) / 20p)))
rbp     lbp     busp   330
rbn     lbn     busn   330
cbp     busp    0      {cbus}
cbn     busn    0      {cbus}

vpk_d0   pk_d0   0  pulse(0 1 {first_d0}   10p 10p 490p 1n)
vpk_e90  pk_e90  0  pulse(0 1 {first_e90}  10p 10p 490p 1n)
vpk_d180 pk_d180 0  pulse(0 1 {first_d180} 10p 10p 490p 1n)
vpk_e270 pk_e270 0  pulse(0 1 {first_e270} 10p 10p 490p 1n)
bck_d0   ck_d0   0  v = {vdd} * v(en_d0) * v(pk_d0)
bck_e90  ck_e90  0  v = {vdd} * v(en_e90) * v(pk_e90)
bck_d180 ck_d180 0  v = {vdd} * v(en_d180) * v(pk_d180)
bck_e270 {clock_e270} 0  v = {vdd} * v(en_e270) * v(pk_e270)

.subckt ideal_sampler inp inn clk q vdd kp=0 kn=0
tdelay  clk     0      late    0    z0=50 td={aperture}
rend    late    0      50
bdiff   diff    0      v = v(inp) - v(inn)
btrack  track   0      v = {vdd} - v(late)
shold   diff    held   track 0  hold_switch
chold   held    0      1f
bq      q       0      v = {vdd} * 0.5 * (1 + tanh(1e4 * v(held)))
bkp     inp     0      i = {kp} * v(clk) / {vdd}
bkn     inn     0      i = {kn} * v(clk) / {vdd}
.model hold_switch sw(vt={vdd/2} vh=0 ron=10 roff=1e12)
.ends ideal_sampler

xb_d0    busp busn ck_d0   q_d0   vdd ideal_sampler kp={kp_d0}   kn={kn_d0}
xb_e90   busp busn ck_e90  q_e90  vdd ideal_sampler kp={kp_e90}  kn={kn_e90}
xb_d180  busp busn ck_d180 q_d180 vdd ideal_sampler kp={kp_d180} kn={kn_d180}
xb_e270  busp busn ck_e270 q_e270 vdd ideal_sampler kp={kp_e270} kn={kn_e270}
