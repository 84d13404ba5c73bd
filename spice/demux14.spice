* ------------------------------------------------------------------------------
* demux14.spice   One sampler stream to a 4-bit word
* ------------------------------------------------------------------------------

.subckt demux14 din ck ckb frame_in frame_out q0 q1 q2 q3 vdd vss

* The sampler's output moves only 100 ps after ck rises, so the stream is
* first taken mid-bit on ckb and only then shifted on ck.
xretime  din        ckb  retimed    vdd vss dff

* shift register, newest bit in shift0
xshift0  retimed    ck   shift0     vdd vss dff
xshift1  shift0     ck   shift1     vdd vss dff
xshift2  shift1     ck   shift2     vdd vss dff
xshift3  shift2     ck   shift3     vdd vss dff

* Load enable, one ckb cycle in four. Take it on ckb, the word register's own
* clock, so the selects have a whole cycle to settle. Taken on ck they had half
* a cycle, and a rising bit missed the word register at ss_cold.
xframe   frame_in   ckb  frame_out  vdd vss dff
xloadb   frame_out  loadb           vdd vss inv
xload    loadb      load            vdd vss inv
cw_load  load       vss  2f                                             $ estimated wire load
cw_loadb loadb      vss  2f                                             $ estimated wire load

* word register, oldest bit in q0
xpick0   q0  shift3  load  loadb  next0  vdd vss mux2
xpick1   q1  shift2  load  loadb  next1  vdd vss mux2
xpick2   q2  shift1  load  loadb  next2  vdd vss mux2
xpick3   q3  shift0  load  loadb  next3  vdd vss mux2
xword0   next0      ckb  q0         vdd vss dff
xword1   next1      ckb  q1         vdd vss dff
xword2   next2      ckb  q2         vdd vss dff
xword3   next3      ckb  q3         vdd vss dff

.ends demux14
