tia_offset: TIA alone, input offset current and cascode bias over mismatch
* ------------------------------------------------------------------------------
* tia_offset.sp    TIA input offset and cascode bias, TIA alone
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

vdd  vdd  0  {vdd}

* ------------------------------------------------------------------------------
* Photocurrent, offset loop and search current
* ------------------------------------------------------------------------------

* At DC the photodiode network is a series resistance behind a current
* source, so the photocurrent enters the pad directly. imean stands in for the
* offset loop's settled correction of the mean.
iph      0       pad     dc 0
imean    pad     0       dc 0

* The search current, v(search) in uA, takes the net input current down to
* -200 uA and up to +200 uA at 1 uA/ns. A .dc sweep needs gmin stepping at
* every point here, about 0.25 CPU s each, while the TIA settles in under a
* nanosecond, so a ramp reads the same zero within 0.2 uA.
vsearch  search  0       pwl(0 0 10n 0 210n -200 610n 200)
bsearch  0       pad     i = 1e-6 * v(search)

* ------------------------------------------------------------------------------
* TIA alone
* ------------------------------------------------------------------------------

xpad   pad    vdd    0     esd_pad
xbias  ib     izero  vdd   0      gm_bias
xtia   pad    outp   outn  izero  ib  vdd  0  tia

cout_p  outp  0  20f
cout_n  outn  0  20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* One ramp at each mean photocurrent
* ------------------------------------------------------------------------------

* benches/tia_offset.py reads each ramp and prints the figures
foreach level 0 20 100
  let mean = $level * 1e-6
  alter iph dc = mean
  alter imean dc = mean
  tran 0.5n 610n 0 2n
  wrdata tia_ramp_$level v(search) v(outp) v(outn) v(xtia.cascode_bias)
end
.endc

.end
