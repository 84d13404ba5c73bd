# ------------------------------------------------------------------------------
# test_cdr.py    Bang-bang votes, loop arithmetic and ppm tracking
# ------------------------------------------------------------------------------

import dataclasses
import pathlib

import numpy as np
import pytest

from tabrec import budget, cdr, pda
from tabrec.parameters import CODES, load, synthetic
from tabrec.prbs import prbs

UI  = 500e-12
LSB = 1e-9 / CODES
TT  = pathlib.Path(__file__).resolve().parent / "cases" / "lane_tt.json"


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


@pytest.mark.parametrize("kp, ki", [(3, 12), (15, 12), (4, 11), (4, 16), (7, 12), (6, 13), (5, 14),
                                    (7, 13), (8, 14), (5, 15)])
def test_gains_outside_the_register_fail(kp, ki):
    with pytest.raises(ValueError, match="gains"):
        cdr.Filter(0, kp, ki)


def test_admitted_pairs():
    # kp <= ki - 6 and kp + ki <= 18, integral path off only at kp = 4
    assert cdr.ADMITTED == ((4, 12), (5, 12), (6, 12), (4, 13), (5, 13), (4, 14), (4, 15))
    assert all(cdr.admitted(kp, ki) == ((kp, ki) in cdr.ADMITTED) for kp in range(16) for ki in range(16))


@pytest.mark.parametrize("written, held", [
    ((4, 12), (4, 12)), ((6, 12), (6, 12)), ((5, 13), (5, 13)),
    ((8, 14), (4, 14)), ((7, 12), (6, 12)), ((6, 13), (5, 13)), ((14, 12), (6, 12)),
    ((15, 15), (4, 15)), ((5, 15), (4, 15)), ((0, 0), (4, 12)), ((9, 3), (6, 12)), ((1, 13), (4, 13))])
def test_written_pair_clamped_as_regs(written, held):
    assert cdr.clamp_gains(*written) == held
    assert cdr.admitted(*held)


def test_every_written_pair_clamps_to_an_admitted_one():
    held = {cdr.clamp_gains(kp, ki) for kp in range(16) for ki in range(16)}
    assert held == set(cdr.ADMITTED)
    # an admitted pair is kept as written
    assert all(cdr.clamp_gains(kp, ki) == (kp, ki) for kp, ki in cdr.ADMITTED)


@pytest.mark.parametrize("kp, ki", [(-1, 12), (4, 16), (16, 12)])
def test_gain_fields_beyond_four_bits_fail(kp, ki):
    with pytest.raises(ValueError, match="4-bit"):
        cdr.clamp_gains(kp, ki)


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


# ------------------------------------------------------------------------------
# Pull-in and tracking at every admitted gain pair
# ------------------------------------------------------------------------------

ACQUIRE_WORDS  = 512           # regs' reset acquire_words
TRACK_WORDS    = 15000         # after acquisition, per run: 30,000 words resolve 1e-4
QUARTER_UI     = 0.25 * UI
DITHER_BUDGET  = 1.2 * LSB

# The integral path off leaves a static lag at 100 ppm of about 1.7 LSB on
# the tt plant (1.73 LSB at 1e-4), beyond the 1.2 LSB dither budget
INTEGRAL_OFF_MISS = pytest.mark.xfail(strict=True, reason="listed miss: integral path off at kp 4 lags "
                                      "about 1.7 LSB at 100 ppm, beyond the 1.2 LSB dither budget")


@pytest.fixture(scope="module")
def tt_plant():
    """The logic bench's tt plant with the skew budgeted on its own, as the
    model's dither figure takes it, and its lock delay."""
    parameters = load(TT)
    delay = pda.lock_delay(parameters, prbs(7, 127))
    return dataclasses.replace(parameters, skew=np.zeros_like(parameters.skew)), delay


def pull_in(parameters, delay, ppm, kp, ki, words=TRACK_WORDS):
    """Errors of the words after acquire_words, from a cleared frequency
    register at the lock code."""
    run = cdr.track(parameters, ppm, delay, warm=0, words=ACQUIRE_WORDS + words, kp=kp, ki=ki)
    return run.errors[ACQUIRE_WORDS:]


@pytest.mark.parametrize("kp, ki", [pytest.param(*pair, marks=INTEGRAL_OFF_MISS) if pair[1] == cdr.KI_OFF
                                    else pair for pair in cdr.ADMITTED])
def test_admitted_pair_pulls_in_and_tracks(tt_plant, kp, ki):
    parameters, delay = tt_plant
    errors = {ppm: pull_in(parameters, delay, ppm, kp, ki) for ppm in (100.0, -100.0)}
    for ppm, run in errors.items():
        beyond = int(np.sum(np.abs(run) > QUARTER_UI))
        assert beyond == 0, f"({kp}, {ki}) at {ppm:+.0f} ppm: {beyond} words past 0.25 UI after acquisition"
    dither = budget.dither_quantile(np.concatenate(list(errors.values())))
    assert dither <= DITHER_BUDGET, f"({kp}, {ki}): dither {dither / LSB:.2f} LSB"


def test_pull_in_check_catches_a_slipping_pair(tt_plant, monkeypatch):
    # (8, 14), which the clamp refuses, slips cycles past acquire_words
    parameters, delay = tt_plant
    monkeypatch.setattr(cdr, "admitted", lambda kp, ki: True)
    errors = pull_in(parameters, delay, 100.0, 8, 14, words=3000)
    assert np.sum(np.abs(errors) > QUARTER_UI) > 300
