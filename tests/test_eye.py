# ------------------------------------------------------------------------------
# test_eye.py    Eye opening measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec.eye import eye_height, opening_scan, resample, smooth_resample
from tabrec.prbs import prbs

UI = 500e-12


def raised_cosine_wave(bits, amplitude, delay, step=2e-12):
    """Bits as +-amplitude with cosine edges of one UI, crossing at n*UI+delay."""
    times = np.arange(-UI, (len(bits) + 2) * UI, step)
    values = np.empty_like(times)
    levels = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    for k, time in enumerate(times):
        position = (time - delay) / UI
        n = int(np.floor(position))
        now = levels[min(max(n, 0), len(bits) - 1)]
        before = levels[min(max(n - 1, 0), len(bits) - 1)]
        fraction = position - n
        weight = 0.5 - 0.5 * np.cos(np.pi * min(fraction / 0.5, 1.0))
        values[k] = before + (now - before) * weight
    return times, values


def test_open_eye_height_and_centre():
    bits = prbs(7, 127)
    times, values = raised_cosine_wave(bits, 0.1, 100e-12)
    height, centre = eye_height(times, values, bits, 0.0, UI, 0.55,
                                (0.0, UI + 200e-12), 5e-12)
    # edges last half a UI, so a 0.55 UI window centred on the flat part sees full swing
    assert height == pytest.approx(0.2, abs=0.01)
    assert centre == pytest.approx(100e-12 + 0.5 * UI + 0.25 * UI, abs=15e-12)


def test_narrow_window_sees_more_than_wide():
    bits = prbs(7, 127)
    times, values = raised_cosine_wave(bits, 0.1, 0.0)
    wide, _ = eye_height(times, values, bits, 0.0, UI, 0.9, (0.0, UI), 5e-12)
    narrow, _ = eye_height(times, values, bits, 0.0, UI, 0.2, (0.0, UI), 5e-12)
    assert narrow > wide
    assert wide < 0.15


def test_inverted_data_is_a_closed_eye():
    bits = prbs(7, 127)
    times, values = raised_cosine_wave(bits, 0.1, 0.0)
    height, _ = eye_height(times, -values, bits, 0.0, UI, 0.55, (0.0, UI), 5e-12)
    assert height < -0.1


def test_worst_bit_sets_opening_in_both_orders():
    bits = [1, 0, 1, 0]
    times = np.array([0, 1, 2, 3, 4]) * UI
    for values in ([0.3, -0.2, 0.1, -0.2, 0.0], [0.1, -0.2, 0.3, -0.2, 0.0]):
        scan = opening_scan(times, np.array(values), bits, 0.0, UI, [0.0])
        assert scan[0] == pytest.approx(0.1 + 0.2)
    for values in ([0.3, -0.05, 0.3, -0.2, 0.0], [0.3, -0.2, 0.3, -0.05, 0.0]):
        scan = opening_scan(times, np.array(values), bits, 0.0, UI, [0.0])
        assert scan[0] == pytest.approx(0.3 + 0.05)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        resample([0.0], [1.0], 1e-12)
    with pytest.raises(ValueError):
        resample([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.1)
    grid, values = resample([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 3.0, 3.0], 0.5)
    assert values.tolist() == [0.0, 1.5, 3.0, 3.0]
    with pytest.raises(ValueError):
        resample([0.0, 1.0], [1.0, float("nan")], 0.1)
    with pytest.raises(ValueError):
        opening_scan(np.arange(5.0), np.zeros(5), [1, 1, 1], 0.0, 1.0, [0.0])
    with pytest.raises(ValueError):
        opening_scan(np.arange(5.0), np.zeros(5), [1, 0, 1], 0.0, 1.0, [3.0])


def test_spline_keeps_the_top_of_a_sparse_wave():
    times = np.arange(0, 2e-9, 40e-12)
    values = np.sin(2 * np.pi * times / 0.5e-9)
    grid, linear = resample(times, values, 1e-12)
    _, smooth = smooth_resample(times, values, 1e-12)
    exact = np.sin(2 * np.pi * grid / 0.5e-9)
    assert np.abs(smooth - exact).max() < 0.2 * np.abs(linear - exact).max()
    assert np.abs(smooth - exact).max() < 0.01


def test_spline_refuses_garbled_input():
    with pytest.raises(ValueError):
        smooth_resample([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.1)
    with pytest.raises(ValueError):
        smooth_resample([0.0, 2.0, 1.0, 3.0, 4.0], [0.0] * 5, 0.1)
    with pytest.raises(ValueError):
        smooth_resample([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, float("inf"), 0.0, 1.0], 0.1)
    grid, values = smooth_resample([0.0, 1.0, 1.0, 2.0, 3.0, 4.0], [0.0, 5.0, 1.0, 2.0, 3.0, 4.0], 0.5)
    assert values[2] == pytest.approx(1.0)
