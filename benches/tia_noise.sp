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
* Output noise, referred to the photocurrent
* ------------------------------------------------------------------------------

* Noise counts from every resistor, diode and transistor of the deck: the
* three front ends with their bias blocks and offset loops, the photodiode
* series resistors, the trace's skin and dielectric branches and the ESD
* diodes. The bench reference currents are noiseless, and the photocurrent's
* shot noise is left out.
noise v(xfront2.tiap, xfront2.tian) i2 dec 50 1e6 2e9

* Take the transimpedance at 10 MHz from the spectra's ratio, which saves the
* operating point of a separate AC run
setplot noise1
let near = abs(frequency - 10e6) lt 1e3
if mean(near) = 0
  echo Error: the noise sweep has no point at 10 MHz
  quit 1
end
let gain   = onoise_spectrum/inoise_spectrum
let zt_low = mean(real(gain)*near)/mean(near)
set zt_value = "$&zt_low"

* The second noise plot holds the output noise integrated over the sweep
setplot noise2
let irn_ua = 1e6*onoise_total/$zt_value

echo "irn_ua = $&irn_ua"
.endc

.end
