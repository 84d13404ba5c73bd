# ------------------------------------------------------------------------------
# test_channel.py    Channel pulse and loss measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec.channel import (loss_db, pulse_response, read_columns, run_ngspice,
                            trapezoid_spectrum, worst_deviation)

FREQ = np.arange(2001) * 100e6
DELAY, RISE, FLAT = 100e-12, 40e-12, 460e-12


def trapezoid(time, amplitude, delay):
    """PULSE(0 amplitude delay RISE RISE FLAT) in the time domain."""
    corners = [delay, delay + RISE, delay + RISE + FLAT, delay + 2 * RISE + FLAT]
    return amplitude * np.interp(time, corners, [0, 1, 1, 0], left=0, right=0)


def crossing(time, values, level):
    """First time the waveform rises through level."""
    k = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


# ------------------------------------------------------------------------------
# Pulse from S21
# ------------------------------------------------------------------------------

def test_spectrum_area_and_shape():
    spectrum = trapezoid_spectrum(FREQ, 2.0, DELAY, RISE, FLAT)
    assert spectrum[0] == pytest.approx(2.0 * (FLAT + RISE))

    time, pulse = pulse_response(FREQ, np.ones_like(FREQ), spectrum)
    assert worst_deviation(time, trapezoid(time, 2.0, DELAY), time, pulse) < 0.01


def test_delay_and_gain_known_answer():
    s21 = 0.5 * np.exp(-2j * np.pi * FREQ * 150e-12)
    time, pulse = pulse_response(FREQ, s21, trapezoid_spectrum(FREQ, 1.0, DELAY, RISE, FLAT))

    assert pulse.max() == pytest.approx(0.5, abs=0.005)
    assert crossing(time, pulse, 0.25) == pytest.approx(DELAY + 150e-12 + RISE / 2, abs=1e-12)
    assert worst_deviation(time, trapezoid(time, 0.5, DELAY + 150e-12), time, pulse) < 0.01


def test_inverting_channel_gives_negative_pulse():
    time, pulse = pulse_response(FREQ, -np.ones_like(FREQ), trapezoid_spectrum(FREQ, 1.0, DELAY, RISE, FLAT))
    assert pulse.min() == pytest.approx(-1.0, abs=0.01)
    assert pulse.max() < 0.01


def test_one_pole_settles_to_dc_gain():
    s21 = 0.8 / (1 + 1j * FREQ / 1e9)
    time, pulse = pulse_response(FREQ, s21, trapezoid_spectrum(FREQ, 1.0, DELAY, RISE, 5e-9))
    tau = 1 / (2 * np.pi * 1e9)
    late = DELAY + RISE + 10 * tau
    assert np.interp(late, time, pulse) == pytest.approx(0.8, rel=1e-3)
    assert np.interp(DELAY + RISE + tau, time, pulse) < 0.8 * (1 - np.exp(-1)) + 0.05


def test_pulse_rejects_bad_grids():
    spectrum = trapezoid_spectrum(FREQ, 1.0, DELAY, RISE, FLAT)
    with pytest.raises(ValueError):
        pulse_response(FREQ + 1e6, np.ones_like(FREQ), spectrum)
    uneven = FREQ.copy()
    uneven[7] += 1e6
    with pytest.raises(ValueError):
        pulse_response(uneven, np.ones_like(FREQ), spectrum)
    with pytest.raises(ValueError):
        pulse_response(FREQ, np.ones(FREQ.size - 1), spectrum)
    broken = np.ones(FREQ.size, dtype=complex)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        pulse_response(FREQ, broken, spectrum)
    with pytest.raises(ValueError):
        trapezoid_spectrum(FREQ, 1.0, DELAY, 0.0, FLAT)


# ------------------------------------------------------------------------------
# Deviation and loss
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(0.2, 0.1), (0.1, 0.2)])
def test_deviation_picks_the_worst_in_either_order(early, late):
    time = np.linspace(0, 1e-9, 1001)
    reference = np.sin(2 * np.pi * time / 1e-9)
    signal = reference.copy()
    signal[100] += early
    signal[900] -= late
    assert worst_deviation(time, reference, time, signal) == pytest.approx(max(early, late))


def test_deviation_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        worst_deviation(time, np.ones(11), time[:5], np.ones(5))
    with pytest.raises(ValueError):
        worst_deviation(time, np.zeros(11), time, np.ones(11))
    with pytest.raises(ValueError):
        worst_deviation(time, np.ones(11), time[::-1], np.ones(11))
    with pytest.raises(ValueError):
        worst_deviation(time, np.ones(11), time, np.full(11, np.nan))


def test_loss_sign_and_scale():
    assert loss_db(0.5) == pytest.approx(6.0206, abs=1e-4)
    assert loss_db(-0.5j) == pytest.approx(6.0206, abs=1e-4)
    assert loss_db(2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        loss_db(0.0)


# ------------------------------------------------------------------------------
# Simulator files
# ------------------------------------------------------------------------------

def test_columns_read_back(tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text(" frequency  a  b\n 0 1 2\n 1e9 3 -4\n")
    frequency, a, b = read_columns(path, 3)
    assert list(frequency) == [0, 1e9] and list(a) == [1, 3] and list(b) == [2, -4]


def test_columns_reject_missing_and_garbled(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency a b\n 0 1 2\n 1e9 3 nonsense\n")
    with pytest.raises(ValueError):
        read_columns(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text(" frequency a\n 0 1\n 1e9 3\n")
    with pytest.raises(ValueError):
        read_columns(short, 3)
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency a b\n")
    with pytest.raises(ValueError):
        read_columns(empty, 3)


def test_simulator_error_raises(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nx1 a b no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        run_ngspice(deck, tmp_path)
