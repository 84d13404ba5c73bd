# ------------------------------------------------------------------------------
# test_lanebits.py    Received words, votes and energy
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec.lanebits import crossings, energy_per_bit, sample_words, sampling_offset, serial_bits, votes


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


# ------------------------------------------------------------------------------
# Sampling offset
# ------------------------------------------------------------------------------

UI = 500e-12


def slicer_wave(times, instants):
    """Alternating data at +-0.2 V crossing zero at each of `instants`, 80 ps ramps."""
    corners, values, level = [times[0]], [-0.2], -0.2
    for instant in instants:
        corners += [instant - 40e-12, instant + 40e-12]
        values += [level, -level]
        level = -level
    return np.interp(times, corners + [times[-1]], values + [level])


def test_sampling_offset_known_answer():
    times = np.arange(0, 40e-9, 1e-12)
    slicer = slicer_wave(times, 100e-12 + UI * np.arange(1, 78))
    # eye centre at 350 ps; clock rising at 380 ps plus 20 ps of aperture
    offset = sampling_offset(times, slicer, square(times, 1e-9, 380e-12), 1.8, 2e-9, 38e-9, UI, 20e-12)
    assert offset == pytest.approx(50e-12, abs=1e-12)
    offset = sampling_offset(times, slicer, square(times, 1e-9, 280e-12), 1.8, 2e-9, 38e-9, UI, 20e-12)
    assert offset == pytest.approx(-50e-12, abs=1e-12)


def test_sampling_offset_across_the_wrap():
    times = np.arange(0, 40e-9, 1e-12)
    # crossings at 490 and 510 ps past a UI boundary in turn, centred on the boundary
    instants = 490e-12 + UI * np.arange(1, 78) + 20e-12 * (np.arange(1, 78) % 2)
    slicer = slicer_wave(times, instants)
    offset = sampling_offset(times, slicer, square(times, 1e-9, 230e-12), 1.8, 2e-9, 38e-9, UI, 0.0)
    assert offset == pytest.approx(-20e-12, abs=1e-12)


def test_sampling_offset_takes_rising_clock_edges():
    times = np.arange(0, 40e-9, 1e-12)
    slicer = slicer_wave(times, 100e-12 + UI * np.arange(1, 78))
    # 30 % duty: rising at 350 ps, falling at 650 ps, which reads -200 ps
    clock = np.where(((times - 350e-12) % 1e-9) < 0.3e-9, 1.8, 0.0)
    offset = sampling_offset(times, slicer, clock, 1.8, 2e-9, 38e-9, UI, 0.0)
    assert offset == pytest.approx(0.0, abs=1e-12)
    offset = sampling_offset(times, slicer, 1.8 - clock, 1.8, 2e-9, 38e-9, UI, 0.0)
    assert offset == pytest.approx(-200e-12, abs=1e-12)


def test_sampling_offset_counts_both_crossing_directions():
    times = np.arange(0, 40e-9, 1e-12)
    # rising crossings at 100 ps, falling at 140 ps: centre at 370 ps
    instants = 100e-12 + UI * np.arange(1, 78) + 40e-12 * (np.arange(1, 78) % 2 == 0)
    slicer = slicer_wave(times, instants)
    offset = sampling_offset(times, slicer, square(times, 1e-9, 370e-12), 1.8, 2e-9, 38e-9, UI, 0.0)
    assert offset == pytest.approx(0.0, abs=1e-12)
    offset = sampling_offset(times, -slicer, square(times, 1e-9, 370e-12), 1.8, 2e-9, 38e-9, UI, 0.0)
    assert offset == pytest.approx(0.0, abs=1e-12)


def test_sampling_offset_without_input_fails():
    times = np.arange(0, 40e-9, 1e-12)
    slicer = slicer_wave(times, 100e-12 + UI * np.arange(1, 78))
    clock = square(times, 1e-9, 380e-12)
    with pytest.raises(ValueError):
        sampling_offset(times, np.full_like(times, 0.2), clock, 1.8, 2e-9, 38e-9, UI, 0.0)
    with pytest.raises(ValueError):
        sampling_offset(times, slicer, np.zeros_like(times), 1.8, 2e-9, 38e-9, UI, 0.0)
    with pytest.raises(ValueError):
        sampling_offset(times, slicer, clock, 1.8, 50e-9, 60e-9, UI, 0.0)
    noise = np.random.default_rng(1).normal(size=times.size)
    with pytest.raises(ValueError):
        sampling_offset(times, noise, clock, 1.8, 2e-9, 38e-9, UI, 0.0)
