# ------------------------------------------------------------------------------
# test_lanebits.py    Received words, votes and energy
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec.lanebits import crossings, energy_per_bit, sample_words, serial_bits, votes


def square(times, period, delay, vdd=1.8):
    return np.where(((times - delay) % period) < 0.5 * period, vdd, 0.0)


def test_crossings_find_rising_and_falling_edges():
    times = np.linspace(0, 10e-9, 10001)
    clock = square(times, 4e-9, 1e-9)
    assert crossings(times, clock, 0.9) == pytest.approx([1e-9, 5e-9, 9e-9], abs=2e-12)
    assert crossings(times, clock, 0.9, rising=False) == pytest.approx([3e-9, 7e-9], abs=2e-12)


def test_words_sampled_on_rising_edges():
    times = np.linspace(0, 10e-9, 10001)
    clock = square(times, 4e-9, 1e-9)
    line = np.where(times < 4e-9, 1.8, 0.0)
    edges, words = sample_words(times, [line, 1.8 - line], clock, 1.8, 0, 10e-9)
    assert words == [[1, 0], [0, 1], [0, 1]]


def test_mid_swing_sample_fails():
    times = np.linspace(0, 10e-9, 10001)
    clock = square(times, 4e-9, 1e-9)
    with pytest.raises(ValueError):
        sample_words(times, [np.full_like(times, 0.9)], clock, 1.8, 0, 10e-9)
    with pytest.raises(ValueError):
        sample_words(times, [clock], clock, 1.8, 20e-9, 30e-9)


def test_serial_order():
    assert serial_bits([[1, 0, 0], [0, 1, 1]], [2, 0, 1]) == [0, 1, 0, 1, 0, 1]


def test_votes_early_and_late():
    data = [0, 1, 1, 0, 1]
    assert votes(data, [0, 1, 1, 0]) == (3, 0)
    assert votes(data, [0, 0, 0, 1]) == (1, 2)
    assert votes(data, [1, 1, 0, 1]) == (0, 3)
    with pytest.raises(ValueError):
        votes(data, [0, 1])


def test_energy_of_a_known_current():
    times = np.linspace(0, 100e-9, 1001)
    current = np.where(times < 50e-9, 10e-3, 20e-3)
    assert energy_per_bit(times, current, 1.8, 0, 40e-9, 2e9) == pytest.approx(9.0)
    assert energy_per_bit(times, current, 1.8, 60e-9, 100e-9, 2e9) == pytest.approx(18.0)
    with pytest.raises(ValueError):
        energy_per_bit(times, current, 1.8, 200e-9, 300e-9, 2e9)
