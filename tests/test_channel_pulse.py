# ------------------------------------------------------------------------------
# test_channel_pulse.py    Package trace pulse against its S21
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from tabrec.channel import pulse_response, read_columns, run_ngspice, trapezoid_spectrum, worst_deviation

ROOT = pathlib.Path(__file__).resolve().parent.parent
DELAY, RISE, FLAT = 100e-12, 40e-12, 460e-12

# One UI at 2 Gb/s with 40 ps edges into the victim line. The 200 GHz sweep and
# 0.2 ps steps hold the truncation and integration errors near 0.4 % of the peak.
DECK = f"""package trace pulse and S21
.include {ROOT}/benches/fixtures/network.spice

vsource source 0 dc 0 ac 2 pulse(0 2 {DELAY} {RISE} {RISE} {FLAT} 100n)
rsource source in2 50

xtrace in1 in2 in3 out1 out2 out3 0 package_trace

rin1  in1  0 50
rin3  in3  0 50
rout1 out1 0 50
rout2 out2 0 50
rout3 out3 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 2001 0 200g
let through_real = real(v(out2))
let through_imag = imag(v(out2))
let far_real     = real(v(out3))
let far_imag     = imag(v(out3))
wrdata s21.txt through_real through_imag far_real far_imag

tran 0.2p 3n 0 0.2p
wrdata pulse.txt v(out2) v(out3)
.endc
.end
"""


@pytest.fixture(scope="module")
def trace_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    run_ngspice(DECK, folder)
    freq, through_real, through_imag, far_real, far_imag = read_columns(folder / "s21.txt", 5)
    time, through, far = read_columns(folder / "pulse.txt", 3)
    spectrum = trapezoid_spectrum(freq, 1.0, DELAY, RISE, FLAT)
    return {
        "through": (time, through, pulse_response(freq, through_real + 1j * through_imag, spectrum)),
        "far end": (time, far, pulse_response(freq, far_real + 1j * far_imag, spectrum)),
    }


def test_victim_pulse_matches_s21(trace_runs):
    time, transient, (fft_time, fft_pulse) = trace_runs["through"]
    assert transient.max() == pytest.approx(1.0, abs=0.02)
    assert worst_deviation(time, transient, fft_time, fft_pulse) < 0.01


def test_far_end_crosstalk_matches_s31(trace_runs):
    time, transient, (fft_time, fft_pulse) = trace_runs["far end"]
    assert 0.005 < np.max(np.abs(transient)) < 0.1
    assert worst_deviation(time, transient, fft_time, fft_pulse) < 0.05
