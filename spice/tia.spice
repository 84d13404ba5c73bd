* ------------------------------------------------------------------------------
* tia.spice    Single-to-differential shunt-feedback TIA
* ------------------------------------------------------------------------------

.subckt tia in outp outn izero ib vdd vss

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------

* Common gate to outp, common source to outn
xcommon_gate    outp     cascode_bias  in       vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  m=4
+               ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 32 uA at tt, a third of the feedback conductance at ss_hot
xcommon_source  cascode  in            vss      vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  m=4
+               ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 7.3 mS at 0.52 mA gives the loop its gain, a low gate drive keeps the input near 0.7 V
xcascode        outn     cascode_bias  cascode  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  m=8
+               ad=0.435  as=0.435  pd=3.58  ps=3.58   $ eight units keep the drain load on outn small

* Loads
xload_p  vdd  outp  vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ 0.83 kOhm at tt, short for an outputs' pole near 4 GHz, the TIA output 1.1 to 1.5 V
xload_n  vdd  outn  vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ matches xload_p

* outp would carry only the common-gate current, so a fixed sink adds the rest
xbleed  outp  ib  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  m=12
+       ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 0.48 mA brings outp to the outn current, few units for a light outp

* ------------------------------------------------------------------------------
* Feedback and zero
* ------------------------------------------------------------------------------

* Output pair into the zero node. Its conductance times the forward gain and
* the mirror sets the feedback conductance, 2.8 times the rest at ss_hot.
xpair_p  feedback_match  outp  tail  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  m=6
+        ad=0.464  as=0.464  pd=3.78  ps=3.78   $ 100 uA, wide fingers for a short outp wire
xpair_n  feedback        outn  tail  vss  sky130_fd_pr__nfet_01v8  w=1.6  l=0.15  m=6
+        ad=0.464  as=0.464  pd=3.78  ps=3.78   $ matches xpair_p
xtail    tail            izero vss   vss  sky130_fd_pr__nfet_01v8  w=4  l=1    m=16
+        ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 200 uA copy of izero, the pair's gm holds the loop gain on the shorter loads

* Sources into the zero node and its matching load
xzero_source   feedback        source_gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  m=12
+              ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 0.29 mA, so Mf keeps 0.22 mA at balance
xmatch_source  feedback_match  source_gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  m=12
+              ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches xzero_source

* Mf and the feedback transistor
* Their threshold mismatch reaches the input whole, as the feedback device's gm
* times the difference, so they sit on wide fingers, where the kit's mismatch
* is least for the gate area that the zero node can carry.
xzero      feedback        feedback        vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.18  m=4
+          ad=0.4872  as=0.4872  pd=3.94  ps=3.94   $ Mf, four units to three of the feedback device, 0.18 um holds the loop gain at ss_hot
xmatch     feedback_match  feedback_match  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.18  m=4
+          ad=0.4872  as=0.4872  pd=3.94  ps=3.94   $ copy of Mf holds both pair drains at one level
xfeedback  in              feedback        vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.18  m=3
+          ad=0.4872  as=0.4872  pd=3.94  ps=3.94   $ 3:4 copy of Mf, a lower feedback conductance and pole for the same loop gain

* A 3:4 copy of the zero node's source feeds the input, so the feedback
* device's current returns there and the common gate carries only xsink less
* three eighths of the tail, a difference of NMOS copies that holds over the
* corners.
xinput_source  in          source_gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  m=9
+              ad=0.58  as=0.58  pd=4.58  ps=4.58   $ three quarters of xzero_source, as xfeedback of Mf

* The lag gm(Mf)/C of the zero node lies above the closed-loop input pole and
* puts a zero into the response that lifts it. The MIM is most of the node on
* the schematic. Drawn, the node carries about 28 fF of wiring beside Mf, the
* feedback gate and the sources' drains, which pulls the lag toward the pole.
xcf  feedback  vss  sky130_fd_pr__cap_mim_m3_1  w=4.7  l=4.7   $ about 48 fF, about 0.6 of the drawn node, the lag 1.8 to 3.0 times the loop's lag-free pole

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

xizero         izero        izero        vss  vss  sky130_fd_pr__nfet_01v8      w=4  l=1  m=4
+              ad=1.16  as=1.16  pd=8.58  ps=8.58   $ izero termination, 12.5 uA units
xsource_sink   source_gate  izero        vss  vss  sky130_fd_pr__nfet_01v8      w=4  l=1  m=4
+              ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 50 uA into the PMOS diode
xsource_diode  source_gate  source_gate  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=1  l=1  m=4
+              ad=0.29  as=0.29  pd=2.58  ps=2.58   $ long units for flat 12.5 uA copies

xib    ib  ib  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=1  m=2
+      ad=0.29  as=0.29  pd=2.58  ps=2.58   $ ib termination, 25 uA units
xsink  in  ib  vss  vss  sky130_fd_pr__nfet_01v8  w=1.17  l=1  m=4
+      ad=0.34  as=0.34  pd=2.92  ps=2.92   $ 4.7 ib units, less three eighths of the tail leaves the common gate 32 uA at tt

* ------------------------------------------------------------------------------
* Replica and balance amplifier
* ------------------------------------------------------------------------------

* The common-source current follows the input level exponentially, so an
* open-loop bias leaves tens of millivolts or more between the outputs. The
* amplifier holds cascode_bias where a quarter-scale replica of the input stage
* and its feedback is balanced, and the stage copies that balance.

* Replica input stage
xreplica_common_gate    replica_outp     cascode_bias  replica_in       vss  sky130_fd_pr__nfet_01v8_lvt  w=3  l=0.15  m=1
+                       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ quarter of xcommon_gate
xreplica_common_source  replica_cascode  replica_in    vss              vss  sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  m=1
+                       ad=2.32  as=2.32  pd=16.58  ps=16.58   $ quarter of xcommon_source
xreplica_sink           replica_in       ib            vss              vss  sky130_fd_pr__nfet_01v8      w=1.17   l=1     m=1
+                       ad=0.34  as=0.34  pd=2.92  ps=2.92   $ quarter of xsink
xreplica_cascode        replica_outn     cascode_bias  replica_cascode  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.5   l=0.15  m=2
+                       ad=0.435  as=0.435  pd=3.58  ps=3.58   $ quarter of xcascode
xreplica_bleed          replica_outp     ib            vss              vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5   m=3
+                       ad=0.29  as=0.29  pd=2.58  ps=2.58   $ quarter of xbleed

* Replica loads, four in series
xreplica_load_p1  vdd         replica_p1    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_p
xreplica_load_p2  replica_p1  replica_p2    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_p
xreplica_load_p3  replica_p2  replica_p3    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_p
xreplica_load_p4  replica_p3  replica_outp  vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_p
xreplica_load_n1  vdd         replica_n1    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_n
xreplica_load_n2  replica_n1  replica_n2    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_n
xreplica_load_n3  replica_n2  replica_n3    vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_n
xreplica_load_n4  replica_n3  replica_outn  vss  sky130_fd_pr__res_high_po_1p41  w=1.41  l=2.4   $ unit of xload_n

* Replica feedback

* Every error of the replica reaches the stage four times over, so its mirrors
* and pair sit on long devices of the stage's aspect, which the balance needs
* only at DC. Their short-channel share differs from the stage's by 2 to 8 uA
* at the input, which the offset loop takes up.
xreplica_pair_p        replica_match     replica_outp      replica_tail  vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.6   m=3
+                      ad=0.928  as=0.928  pd=6.98  ps=6.98     $ quarter of xpair_p, four times its length
xreplica_pair_n        replica_feedback  replica_outn      replica_tail  vss  sky130_fd_pr__nfet_01v8      w=3.2   l=0.6   m=3
+                      ad=0.928  as=0.928  pd=6.98  ps=6.98     $ matches xreplica_pair_p
xreplica_tail          replica_tail      izero             vss           vss  sky130_fd_pr__nfet_01v8      w=4     l=1     m=4
+                      ad=1.16  as=1.16  pd=8.58  ps=8.58       $ quarter of xtail
xreplica_zero_source   replica_feedback  source_gate       vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2     m=1
+                      ad=3.48  as=3.48  pd=24.58  ps=24.58     $ quarter of xzero_source, twice its length
xreplica_match_source  replica_match     source_gate       vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=12  l=2     m=1
+                      ad=3.48  as=3.48  pd=24.58  ps=24.58     $ matches xreplica_zero_source
xreplica_zero          replica_feedback  replica_feedback  vss           vss  sky130_fd_pr__nfet_01v8      w=5.6   l=0.5   m=1
+                      ad=1.624  as=1.624  pd=11.78  ps=11.78   $ quarter of xzero at 0.5 um, near its short-channel share
xreplica_match         replica_match     replica_match     vss           vss  sky130_fd_pr__nfet_01v8      w=5.6   l=0.5   m=1
+                      ad=1.624  as=1.624  pd=11.78  ps=11.78   $ matches xreplica_zero
xreplica_feedback      replica_in        replica_feedback  vss           vss  sky130_fd_pr__nfet_01v8      w=4.2   l=0.5   m=1
+                      ad=1.218  as=1.218  pd=8.98  ps=8.98     $ 3:4 copy of xreplica_zero
xreplica_input_source  replica_in        source_gate       vdd           vdd  sky130_fd_pr__pfet_01v8_lvt  w=9   l=2     m=1
+                      ad=2.61  as=2.61  pd=18.58  ps=18.58     $ quarter of xinput_source, twice its length

* Balance amplifier
xamp_tail   amp_tail      ib            vss       vss  sky130_fd_pr__nfet_01v8      w=0.42  l=1
+           ad=0.1218  as=0.1218  pd=1.42  ps=1.42   $ about 10 uA, the loop only follows process, supply and temperature
xamp_p      amp_mirror    replica_outn  amp_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=2
+           ad=4.64  as=4.64  pd=32.58  ps=32.58     $ weak inversion for gain, low Vt leaves the tail room at ss_hot
xamp_n      cascode_bias  replica_outp  amp_tail  vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=2
+           ad=4.64  as=4.64  pd=32.58  ps=32.58     $ matches xamp_p
xamp_diode  amp_mirror    amp_mirror    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2
+           ad=9.28  as=9.28  pd=64.58  ps=64.58     $ wide for a low vdsat, xamp_out keeps 40 mV over it at ss_cold
xamp_out    cascode_bias  amp_mirror    vdd       vdd  sky130_fd_pr__pfet_01v8_lvt  w=32    l=2
+           ad=9.28  as=9.28  pd=64.58  ps=64.58     $ matches xamp_diode

xbias_hold  cascode_bias  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30   $ 1.9 pF holds the common gates still at signal frequencies and sets the loop's dominant pole

.ends tia
