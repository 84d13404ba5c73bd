# ------------------------------------------------------------------------------
# test_lane.py    Code choice and pulse peak of the lane bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = lane.UI


def test_code_nearest_modulo_one_ui():
    sampling = {0: 100e-12, 1: 370e-12, 2: 612e-12}
    assert lane.choose_code(sampling, 610e-12)[0] == 2
    assert lane.choose_code(sampling, 110e-12)[0] == 2
    assert lane.choose_code(sampling, 365e-12)[0] == 1
    code, distance = lane.choose_code(sampling, 360e-12 + 2 * UI)
    assert code == 1 and distance == pytest.approx(10e-12)


def test_code_choice_in_both_orders():
    assert lane.choose_code({5: 200e-12, 9: 210e-12}, 208e-12)[0] == 9
    assert lane.choose_code({9: 210e-12, 5: 200e-12}, 202e-12)[0] == 5


def test_code_choice_needs_phases():
    with pytest.raises(ValueError):
        lane.choose_code({}, 0.0)


def pulse(delay, height=0.09):
    times = np.arange(0, lane.HOLD + 20 * UI, 1e-12)
    start = lane.HOLD + lane.PULSE_BITS.index(1) * UI
    return times, height * np.exp(-((times - start - delay) / 150e-12) ** 2)


def test_pulse_centre_known_answer():
    times, response = pulse(570e-12)
    assert lane.pulse_centre(times, response) == pytest.approx(570e-12, abs=2e-12)
    times, response = pulse(230e-12)
    assert lane.pulse_centre(times, response) == pytest.approx(230e-12, abs=2e-12)


def test_pulse_centre_lies_between_half_crossings():
    times = np.arange(0, lane.HOLD + 20 * UI, 1e-12)
    start = lane.HOLD + lane.PULSE_BITS.index(1) * UI
    ramp = np.clip((times - start - 200e-12) / 100e-12, 0, 1)
    decay = np.clip(1 - (times - start - 700e-12) / 400e-12, 0, 1)
    response = 0.1 * np.minimum(ramp, decay)
    # half height at 250 ps rising and 900 ps falling
    assert lane.pulse_centre(times, response) == pytest.approx(575e-12, abs=2e-12)


def test_inverted_or_missing_pulse_fails():
    times, response = pulse(570e-12)
    with pytest.raises(ValueError):
        lane.pulse_centre(times, -response)
    with pytest.raises(ValueError):
        lane.pulse_centre(times, np.zeros_like(times))


def clock_waves(delays):
    """Bench clock rising at 1 ns steps and ck0 delayed by delays[code] in each code's window."""
    times = np.arange(0, lane.CLOCK_START + 64 * lane.CODE_HOLD + 1e-9, 2e-12)
    bench = np.sin(2 * np.pi * (times - lane.CLOCK_START) / 1e-9)
    code = np.clip(((times - lane.CLOCK_START) // lane.CODE_HOLD).astype(int), 0, 63)
    delay = np.asarray(delays)[code]
    sampler = np.where(((times - lane.CLOCK_START - delay) % 1e-9) < 0.5e-9, 1.8, 0.0)
    return times, sampler, bench


def test_code_phases_known_answer():
    delays = [465e-12 + 15.6e-12 * code for code in range(64)]
    times, sampler, bench = clock_waves(delays)
    table = lane.code_phases(times, sampler, bench, 1.8)
    for code in (0, 20, 63):
        assert table[code] == pytest.approx(delays[code] % 1e-9, abs=3e-12)


def test_code_phases_edge_at_window_start():
    delays = [0.0] * 64
    times, sampler, bench = clock_waves(delays)
    table = lane.code_phases(times, sampler, bench, 1.8)
    assert all(min(value, 1e-9 - value) < 3e-12 for value in table.values())


def test_code_phases_without_clock_fails():
    times, sampler, bench = clock_waves([0.3e-9] * 64)
    with pytest.raises(ValueError):
        lane.code_phases(times, np.zeros_like(times), bench, 1.8)
