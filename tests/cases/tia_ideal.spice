* ------------------------------------------------------------------------------
* tia_ideal.spice    Ideal TIA loop with an output pole and lags
* ------------------------------------------------------------------------------

* The input carries cin and g0, and the outputs follow +-a/2 of the input
* behind the output pole rout cout. The pair drives gp from the differential
* output into the zero node of gmf, cf and cwire, whose voltage draws gx from
* the input behind the gate lag tgate. The loop conductance is a gp gx / gmf.

i2     0   j2   dc 0  ac 1
vlink  j2  in2  0

xfront2  in2  front

.subckt front in
cin    in  0  {cin}
ggate  in  0  in  0  {g0}
xtia   in  tiap  tian  tia
.ends front

.subckt tia in tiap tian

* Gain and output pole
epos       drive_p        0         in             0     {a/2}
eneg       drive_n        0         in             0     {-a/2}
rpos       drive_p        tiap      {rout}
rneg       drive_n        tian      {rout}
cpos       tiap           0         {cout}
cneg       tian           0         {cout}

* Pair into the zero node
gpair      0              feedback  tiap           tian  {gp}
gzero      feedback       0         feedback       0     {gmf}
cf         feedback       0         {cf}
cwire      feedback       0         {cwire}

* Buffer the gate lag, so that it does not load the zero node
gbuffer    0              feedback_gate  feedback  0     1m
rbuffer    feedback_gate  0         1k
cbuffer    feedback_gate  0         {tgate/1k}
gfeedback  in             0         feedback_gate  0     {gx}

.ends tia
