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
