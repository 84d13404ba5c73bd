# ------------------------------------------------------------------------------
# test_cdr.py    Bang-bang votes, loop arithmetic and ppm tracking
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from tabrec import cdr
from tabrec.parameters import CODES, synthetic

UI = 500e-12


def test_votes_in_both_orders():
    # edge equal to the bit before is early, equal to the bit after is late
    assert cdr.vote([0, 1, 1, 0], [0, 1, 1]) == 1
    assert cdr.vote([0, 1, 1, 0], [1, 1, 0]) == -1
    assert cdr.vote([0, 1, 0, 1], [0, 1, 0]) == 1
    assert cdr.vote([0, 1, 0, 1], [1, 0, 1]) == -1
    assert cdr.vote([0, 1, 0, 1], [0, 0, 1]) == -1
    assert cdr.vote([0, 1, 1, 0], [0, 1, 0]) == 0
    assert cdr.vote([1, 1, 1, 1], [0, 0, 0]) == 0


def test_filter_steps():
    loop = cdr.Filter(10)
    start = (10 << 14) + (1 << 13)
    assert loop.phase == start
    # one early vote: 1/16 LSB proportional now, its 2^-12 LSB integral step
    # reaches the phase one word later through the registered frequency
    loop.update(1)
    assert loop.frequency == 4
    assert loop.phase == start + 1024
    loop.update(0)
    assert loop.phase == start + 1024 + 4
    loop.update(-1)
    assert loop.frequency == 0
    assert loop.phase == start + 1024 + 4 + 4 - 1024
    loop.update(0)
    assert loop.phase == start + 8


def test_filter_codes_after_votes():
    # eight early votes from the middle of code 10: the proportional steps
    # alone reach code 11 at the eighth, the integral steps a word behind
    loop = cdr.Filter(10)
    codes = [loop.update(1) for _ in range(8)]
    assert codes == [10] * 7 + [11]
    assert loop.phase == (10 << 14) + (1 << 13) + 8 * 1024 + 4 * sum(range(8))


def test_frequency_held_at_its_limit():
    loop = cdr.Filter(0)
    loop.frequency = cdr.FREQ_LIMIT - 2
    loop.update(1)
    assert loop.frequency == cdr.FREQ_LIMIT
    loop.frequency = 2 - cdr.FREQ_LIMIT
    loop.update(-1)
    assert loop.frequency == -cdr.FREQ_LIMIT


def test_integral_path_off_at_ki_15():
    loop = cdr.Filter(0, ki=15)
    loop.update(1)
    assert loop.frequency == 0 and loop.phase == (1 << 13) + 1024


@pytest.mark.parametrize("kp, ki", [(3, 12), (15, 12), (4, 11), (4, 16)])
def test_gains_outside_the_register_fail(kp, ki):
    with pytest.raises(ValueError, match="gains"):
        cdr.Filter(0, kp, ki)


def test_latency_through_track(monkeypatch):
    # every vote early: the loop's code reaches the plant LATENCY words after
    # the filter's, 4 words as the RTL is built
    monkeypatch.setattr(cdr, "vote", lambda data, edge: 1)
    parameters = synthetic()
    run = cdr.track(parameters, 0.0, 450e-12, warm=0, words=16)
    start = run.codes[0]
    first = int(np.argmax(run.codes != start))
    assert cdr.LATENCY == 4
    assert first == 4 + 7
    assert (run.codes[first] - start) % CODES == 1


def test_filter_wraps_modulo_64():
    loop = cdr.Filter(63)
    codes = [loop.update(1) for _ in range(10)]
    assert codes[-1] == 0
    loop = cdr.Filter(0)
    codes = [loop.update(-1) for _ in range(10)]
    assert codes[-1] == 63


def test_start_code_nearest_modulo_ui():
    parameters = synthetic()
    # code 0 decides at 180 ps, 15.625 ps a code
    assert cdr.start_code(parameters, 180e-12) == 0
    assert cdr.start_code(parameters, 180e-12 + 2 * UI) == 0
    assert cdr.start_code(parameters, 180e-12 + 10 * 15.625e-12) == 10


@pytest.mark.parametrize("ppm, sign", [(100.0, -1), (-100.0, 1)])
def test_loop_tracks_ppm(ppm, sign):
    # +100 ppm brings the data 0.8 ps a word early: the code must fall 0.0512 a word
    parameters = synthetic()
    run = cdr.track(parameters, ppm, 450e-12, warm=3000, words=2000)
    assert run.frequency == pytest.approx(sign * 0.0512, abs=0.01)
    assert abs(run.errors.mean()) < 5e-12
    assert run.worst < 2.5 * 15.625e-12


def test_lock_offset_follows_decision_table():
    # every code decides 100 ps later: the loop settles on codes about 6.4 lower
    parameters = synthetic()
    later = dataclasses.replace(parameters, decision=(parameters.decision + 100e-12) % 1e-9)
    first = cdr.track(parameters, 0.0, 450e-12, warm=2000, words=500)
    second = cdr.track(later, 0.0, 450e-12, warm=2000, words=500)
    shift = (np.mean(first.codes) - np.mean(second.codes)) % CODES
    assert shift == pytest.approx(6.4, abs=1.0)
    assert abs(second.errors.mean()) < 5e-12
