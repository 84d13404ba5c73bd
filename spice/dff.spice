* ------------------------------------------------------------------------------
* dff.spice     Dynamic C2MOS positive-edge flip-flop
* ------------------------------------------------------------------------------

.subckt dff d clk q vdd vss

* Master and slave hold their state on gate charge for half a clock
* cycle, so every instance must be clocked every cycle. Two clocked
* inverters that conduct on opposite sides of a clock overlap leave no
* race through both stages, so one local inverter makes ckb.

* data and clock complements
xp0  db        d       vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on d, twice n
xn0  db        d       vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on d
xp1  ckb       clk     vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the clock, twice n
xn1  ckb       clk     vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on the clock

* master, open while clk is low
xp2  master_p  db      vdd       vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ setup path only, twice n
xp3  master    clk     master_p  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ setup path only, twice n
xn3  master    ckb     master_n  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ setup path only
xn2  master_n  db      vss       vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ setup path only

* slave, open while clk is high
xp4  slave_p   master  vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ clock-to-q path, twice n
xp5  slave     ckb     slave_p   vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ clock-to-q path, twice n
xn5  slave     clk     slave_n   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ clock-to-q path, 1.5x minimum
xn4  slave_n   master  vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ clock-to-q path, 1.5x minimum

* static output
xp6  q         slave   vdd       vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ four mux selects at most, twice n
xn6  q         slave   vss       vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15  ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ four mux selects at most
cw_q q         vss     1f                                                                                          $ estimated wire load

.ends dff
