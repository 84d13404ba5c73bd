* ------------------------------------------------------------------------------
* front.spice    Pad, TIA, limiting amplifier, offset loop and samplers
* ------------------------------------------------------------------------------

.subckt front in iref ck0 ck90 ck180 ck270
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5
+ la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd vss

* ------------------------------------------------------------------------------
* Bias and front end
* ------------------------------------------------------------------------------

xbias     iref ib_dcoc ib_la1 ib_la2 ib_la3 ib_pi vdd vss                bias
xgm_bias  ib_tia izero vdd vss                                          gm_bias
xpad   in   vdd  vss                                                    esd_pad
xtia   in   tiap tian izero ib_tia vdd vss                              tia
xla1   tiap tian la1p la1n la_en ib_la1 vdd vss                         la_stage wneg=2.5 wn=20 nfn=4 lload=1.7
xla2   la1p la1n la2p la2n la_en ib_la2 vdd vss                         la_stage
xla3   la2p la2n slp  sln  vdd   ib_la3 vdd vss                         la_stage wload=2.85 lload=0.94 mtail=16 wneg=2
xcal   slp  sln  cal  calb vdd vss                                      calsw
xdcoc  slp  sln  in   hold railed ib_dcoc vdd vss                       dcoc

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------

xd0    slp sln ck0   sd0   sd0b   trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5   vdd vss  strongarm
xe90   slp sln ck90  se90  se90b  trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5  vdd vss  strongarm
xd180  slp sln ck180 sd180 sd180b trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 vdd vss  strongarm
xe270  slp sln ck270 se270 se270b trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 vdd vss  strongarm

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_tiap  tiap  vss 10f   $ estimated wire load, TIA to LA, 100 um
cw_tian  tian  vss 10f   $ estimated wire load, TIA to LA, 100 um
cw_slp   slp   vss 15f   $ estimated wire load, slicer bus to four samplers
cw_sln   sln   vss 15f   $ estimated wire load, slicer bus to four samplers

.ends front
