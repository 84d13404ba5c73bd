* ------------------------------------------------------------------------------
* tia_loop_ideal.spice    Three ideal TIA loops for the broken-loop bench
* ------------------------------------------------------------------------------

* The input carries cin and g0, and the outputs follow +-a/2 of the input
* behind the output pole rout cout. The pair drives gp from the differential
* output into the zero node of gmf, cf and cwire. The feedback device draws gx
* times the zero node from the input and loads the zero node with cgate.
* T(s) = a gp gx / (g0 gmf) / ((1 + s cin/g0)(1 + s rout cout)(1 + s C/gmf)),
* with C = cf + cwire + cgate.

i1  0  in1  dc 0  ac 0
i2  0  in2  dc 0  ac 1
i3  0  in3  dc 0  ac 0

xfront1  in1  front
xfront2  in2  front
xfront3  in3  front

.subckt front in
cin    in  0  {cin}
ggate  in  0  in  0  {g0}
xtia   in  tiap  tian  0  tia
.ends front

* Half the feedback device, drawn with its drain on the input or on vss
.subckt ideal_nfet d g s b
gdrain  d  s  g  s  {gx/2}
cgate   g  s  {cgate/2}
.ends ideal_nfet

.subckt ideal_nfet_swapped d g s b
gdrain  s  d  g  d  {gx/2}
cgate   g  d  {cgate/2}
.ends ideal_nfet_swapped

.subckt tia in outp outn vss

* Gain and output pole
epos       drive_p   vss       in        vss   {a/2}
eneg       drive_n   vss       in        vss   {-a/2}
rpos       drive_p   outp      {rout}
rneg       drive_n   outn      {rout}
cpos       outp      vss       {cout}
cneg       outn      vss       {cout}

* Pair into the zero node
gpair      vss       feedback  outp      outn  {gp}
gzero      feedback  vss       feedback  vss   {gmf}
cf         feedback  vss       {cf}
cwire      feedback  vss       {cwire}

* Feedback device in two fingers
xfeedback_a  in   feedback  vss  vss  ideal_nfet
xfeedback_b  vss  feedback  in   vss  ideal_nfet_swapped

.ends tia
