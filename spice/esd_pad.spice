* ------------------------------------------------------------------------------
* esd_pad.spice    Input pad with dual ESD diodes
* ------------------------------------------------------------------------------

.subckt esd_pad pad vdd vss

* ESD diodes
* Use the kit's _esd diode models. The plain pd2nw_05v5 model, with its tiny
* inner series resistance, leaks like a 140 kOhm resistor behind any source
* resistance and stalls the transient's Newton steps.
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=36 perim=76   $ two 18 x 1 um n+ fingers, 55 fF at 0.9 V
xup   pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=55 perim=114  $ two 27.5 x 1 um p+ fingers, 55 fF at 0.9 V

* Pad metal
cw_pad pad vss 39f  $ estimated wire load, 60 x 60 um pad down to met4, 30 fF area and 9 fF fringe

.ends esd_pad
