tia_noise: TIA input-referred noise with the input network and its neighbours
* ------------------------------------------------------------------------------
* tia_noise.sp    TIA input-referred noise, 1 MHz to 2 GHz
* ------------------------------------------------------------------------------

.include benches/fixtures/network.spice
.include spice/front.spice
.include benches/fixtures/front_ends.spice

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Low-frequency transimpedance
* ------------------------------------------------------------------------------

ac lin 1 10e6 10e6
let zt_low = mag(v(xfront2.tiap) - v(xfront2.tian))

* ------------------------------------------------------------------------------
* Output noise, referred to the photocurrent
* ------------------------------------------------------------------------------

* Noise counts from every resistor, diode and transistor of the deck: the
* three front ends with their bias blocks and offset loops, the photodiode
* series resistors, the trace's skin and dielectric branches and the ESD
* diodes. The bench reference currents are noiseless, and the photocurrent's
* shot noise is left out.
noise v(xfront2.tiap, xfront2.tian) i2 dec 50 1e6 2e9

* The second noise plot holds the output noise integrated over the sweep
setplot noise2
let irn_ua = 1e6*onoise_total/ac1.zt_low

echo "irn_ua = $&irn_ua"
.endc

.end
