* ------------------------------------------------------------------------------
* tia_ideal.spice    Ideal TIA loop with a known pole and zero
* ------------------------------------------------------------------------------

* The input carries C and g0, the feedback G = gx gp / gmf through a zero
* node of gmf and cf, and the outputs are +-a/2 of the input.

i2     0   j2  dc 0  ac 1
vlink  j2  in2  0

xfront2  in2  front

.subckt front in
cin    in  0  {cin}
ggate  in  0  in  0  {g0}
xtia   in  tiap  tian  tia
.ends front

.subckt tia in tiap tian
epos       tiap      0  in        0  {a/2}
eneg       tian      0  in        0  {-a/2}
gpair      0         feedback  in        0  {gp}
gzero      feedback  0         feedback  0  {gmf}
cf         feedback  0  {cf}
gfeedback  in        0         feedback  0  {gx}
.ends tia
