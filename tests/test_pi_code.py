# ------------------------------------------------------------------------------
# test_pi_code.py    Interpolator code lines
# ------------------------------------------------------------------------------

import math

import pytest

from tabrec.pi_code import CODES, code_lines, weights


def test_each_step_moves_one_segment():
    for code in range(CODES):
        before = code_lines(code)[2]
        after = code_lines((code + 1) % CODES)[2]
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_signs_flip_only_into_zero_weight():
    flips = 0
    for code in range(CODES):
        following = (code + 1) % CODES
        signi, signq, _ = code_lines(code)
        next_i, next_q, _ = code_lines(following)
        weight_i, weight_q = weights(following)
        if next_i != signi:
            assert weight_i == 0
            flips += 1
        if next_q != signq:
            assert weight_q == 0
            flips += 1
    assert flips == 4


def test_thermometer_is_contiguous():
    for code in range(CODES):
        segments = code_lines(code)[2]
        count = sum(segments)
        assert segments == tuple([1] * count + [0] * (16 - count))


def test_phase_rises_through_one_turn():
    # Q lags I by a quarter period, so a Q weight delays the output
    angles = [math.atan2(weights(code)[1], weights(code)[0]) % (2 * math.pi) for code in range(CODES)]
    steps = [(angles[(k + 1) % CODES] - angles[k]) % (2 * math.pi) for k in range(CODES)]
    assert all(0 < step < math.pi / 8 for step in steps)
    assert sum(steps) == pytest.approx(2 * math.pi)


def test_out_of_range_code_fails():
    for bad in (-1, CODES, 1.5, True, "3"):
        with pytest.raises(ValueError):
            code_lines(bad)
