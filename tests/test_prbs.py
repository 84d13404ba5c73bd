# ------------------------------------------------------------------------------
# test_prbs.py    PRBS patterns, checker and photocurrent source
# ------------------------------------------------------------------------------

import pytest

from tabrec.prbs import align, photocurrent_pwl, prbs, pwl_text, self_sync_errors


@pytest.mark.parametrize("order", [7, 9, 11])
def test_period_is_maximal(order):
    period = 2 ** order - 1
    bits = prbs(order, 2 * period + 5)
    assert bits[:period] == bits[period:2 * period]
    assert bits[:period] != bits[1:period + 1]
    assert sum(bits[:period]) == 2 ** (order - 1)


def test_checker_counts_each_error_three_times():
    bits = prbs(7, 300)
    assert self_sync_errors(bits) == 0
    bits[150] ^= 1
    assert self_sync_errors(bits) == 3


def test_checker_rejects_other_pattern():
    assert self_sync_errors(prbs(9, 300), order=7) > 50


def test_align_finds_shift_and_errors():
    sent = prbs(7, 400)
    received = sent[37:37 + 254]
    assert align(received, sent) == (37, 0)
    received[10] ^= 1
    received[200] ^= 1
    assert align(received, sent) == (37, 2)


def test_align_sees_inverted_data_as_errors():
    sent = prbs(7, 400)
    inverted = [1 - bit for bit in sent[5:5 + 254]]
    assert align(inverted, sent)[1] > 80


def test_align_rejects_missing_input():
    with pytest.raises(ValueError):
        align([], prbs(7, 10))
    with pytest.raises(ValueError):
        align(prbs(7, 20), prbs(7, 10))


def test_photocurrent_levels_and_edges():
    points = photocurrent_pwl([1, 0, 0, 1], 500e-12, 0.0, 40e-6, 5e-9, 80e-12)
    assert points[0] == (0.0, 20e-6)
    times = [time for time, _ in points]
    assert times == sorted(times)

    def level(when):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= when <= t1:
                return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return points[-1][1]

    assert level(4e-9) == pytest.approx(20e-6)
    assert level(5.25e-9) == pytest.approx(40e-6)
    assert level(5.75e-9) == pytest.approx(0.0)
    assert level(6.25e-9) == pytest.approx(0.0)
    assert level(6.75e-9) == pytest.approx(40e-6)
    assert level(5.5e-9) == pytest.approx(20e-6)


def test_photocurrent_rejects_bad_ramp():
    with pytest.raises(ValueError):
        photocurrent_pwl([1, 0], 500e-12, 0.0, 40e-6, 5e-9, 600e-12)


def test_pwl_text_holds_every_corner():
    text = pwl_text([(0.0, 1e-6), (1e-9, 2e-6), (2e-9, 3e-6)], "iph", "0", "j2", per_line=2)
    assert text.splitlines()[0] == "iph 0 j2 pwl("
    numbers = [float(word) for line in text.splitlines()[1:-1] for word in line[2:].split()]
    assert numbers == [0.0, 1e-6, 1e-9, 2e-6, 2e-9, 3e-6]
    assert text.rstrip().endswith(")")
