# ------------------------------------------------------------------------------
# test_pda.py    Peak-distortion eye against pulses with known cursors
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from tabrec import pda
from tabrec.eye import eye_height
from tabrec.parameters import synthetic
from tabrec.prbs import prbs

UI   = 500e-12
STEP = 5e-12
Q    = pda.Q_1E12


def triangle(height, size=600):
    """Rises to `height` one UI after its bit's start and falls to zero at two."""
    times = STEP * np.arange(size)
    return height * np.clip(1 - np.abs(times - UI) / UI, 0, None)


def rectangle(height, size=600):
    pulse = np.zeros(size)
    pulse[:100] = height
    return pulse


def corner(victim, aggressors=None, curve=None, noise=0.0):
    curve_in = np.linspace(-2, 2, 4001)
    values = dict(step=STEP, victim=victim, noise=noise, curve_in=curve_in,
                  curve_out=curve_in if curve is None else curve(curve_in),
                  aggressors=aggressors or (np.zeros(victim.size), np.zeros(victim.size)))
    return dataclasses.replace(synthetic(), **values)


# ------------------------------------------------------------------------------
# Worst-case levels and eye width
# ------------------------------------------------------------------------------

def test_triangle_cursors():
    main, others = pda.cursors(triangle(0.4), STEP, UI, 1.2 * UI)
    assert main == pytest.approx(0.32)
    assert others.size == 5 and max(others) == pytest.approx(0.08)
    assert np.abs(others).sum() == pytest.approx(0.08)


def test_triangle_eye_width():
    # half opening h/2 (3 - 2 d/UI) for d from 1 to 1.5 UI, mirrored below
    parameters = corner(triangle(0.4))
    assert pda.openings(parameters, [UI])[0] == pytest.approx(0.2)
    assert pda.openings(parameters, [1.25 * UI])[0] == pytest.approx(0.1)
    assert pda.lock_delay(parameters, prbs(7, 127)) == pytest.approx(UI, abs=1e-13)
    assert pda.half_width(parameters, UI, 0.0) == pytest.approx(0.5 * UI, abs=1e-12)


def test_noise_narrows_the_eye():
    sigma = 0.01
    parameters = corner(triangle(0.4), noise=sigma)
    expected = (0.5 - Q * sigma / 0.4) * UI
    assert pda.half_width(parameters, UI, sigma) == pytest.approx(expected, abs=1e-12)
    assert pda.openings(parameters, [UI], sigma)[0] == pytest.approx(0.2 - Q * sigma)


def test_closed_eye_gives_negative_width():
    parameters = corner(triangle(0.4))
    assert pda.half_width(parameters, UI, 0.4 / Q) < 0


@pytest.mark.parametrize("first, second", [(0.1, 0.0), (0.0, 0.1), (-0.1, 0.0), (0.06, -0.04)])
def test_aggressors_in_either_order_and_sign(first, second):
    # a triangle aggressor k h wide adds k h / 2 at every delay of the eye
    parameters = corner(triangle(0.4), (triangle(0.4 * first), triangle(0.4 * second)))
    share = abs(first) + abs(second)
    assert pda.half_width(parameters, UI, 0.0) == pytest.approx((0.5 - share / 2) * UI, abs=1e-12)
    assert pda.half_width(parameters, UI, 0.0, aggressors=False) == pytest.approx(0.5 * UI, abs=1e-12)


def spikes(*points, size=600):
    """An aggressor pulse of single table points, (delay, height) each."""
    pulse = np.zeros(size)
    for delay, height in points:
        pulse[int(round(delay / STEP))] = height
    return pulse


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03), (-0.05, 0.03), (0.03, -0.05)])
def test_crosstalk_at_the_worst_phase(first, second):
    # peaks at 35 and 265 ps into the UI, each with a smaller cursor a UI later
    pulse = spikes((35e-12, first), (535e-12, 0.01), (265e-12 + UI, second), (265e-12 + 2 * UI, -0.01))
    level, delay = pda.crosstalk(pulse, STEP, UI)
    assert level == pytest.approx(0.5 * (max(abs(first), abs(second)) + 0.01))
    assert delay == pytest.approx(35e-12 if abs(first) > abs(second) else 265e-12)


def test_crosstalk_grid_finds_a_narrow_peak():
    # one table point at 35 ps, which a 10 ps grid from 0 would step over
    pulse = spikes((35e-12, 0.04))
    assert pda.crosstalk(pulse, STEP, UI) == pytest.approx((0.02, 35e-12))
    assert pda.crosstalk(pulse, STEP, UI, resolution=1e-12) == pytest.approx((0.02, 35e-12))
    with pytest.raises(ValueError):
        pda.crosstalk(pulse, STEP, UI, resolution=10e-12)


def test_aggressor_phase_costs_width_away_from_its_aligned_cursor():
    # a bit-aligned aggressor's spike at 35 ps never meets a lock at one UI,
    # at its worst phase it takes 0.02 off every delay: 0.05 UI of a side
    for aggressors in ((spikes((35e-12, 0.04)), np.zeros(600)), (np.zeros(600), spikes((35e-12, -0.04)))):
        parameters = corner(triangle(0.4), aggressors)
        assert pda.crosstalk_at(aggressors[0] + aggressors[1], STEP, UI, UI) == 0.0
        assert pda.half_width(parameters, UI, 0.0) == pytest.approx(0.45 * UI, abs=1e-12)
        assert pda.openings(parameters, [UI])[0] == pytest.approx(0.18)
        assert pda.aggressor_spread(parameters) == pytest.approx(0.02)


def test_both_aggressors_at_their_own_worst_phase():
    parameters = corner(triangle(0.4), (spikes((35e-12, 0.04)), spikes((400e-12, 0.02))))
    assert pda.aggressor_spread(parameters) == pytest.approx(0.03)
    assert pda.openings(parameters, [UI])[0] == pytest.approx(0.17)


def test_threshold_follows_curve_offset():
    parameters = corner(triangle(0.4), curve=lambda x: x + 0.05)
    assert pda.threshold(parameters) == pytest.approx(-0.05)
    # ones lose 0.05 of their half opening, zeros gain it
    assert pda.openings(parameters, [UI])[0] == pytest.approx(0.15)


def test_early_lock_shortens_one_side():
    parameters = corner(triangle(0.4))
    assert pda.half_width(parameters, 0.8 * UI, 0.0) == pytest.approx(0.3 * UI, abs=1e-12)
    assert pda.half_width(parameters, 1.3 * UI, 0.0) == pytest.approx(0.2 * UI, abs=1e-12)


# ------------------------------------------------------------------------------
# The LA's curve after the sum (design review R1)
# ------------------------------------------------------------------------------

def clip(x):
    return np.clip(x, -0.2, 0.2)


def test_limit_after_summing_linear_pulses():
    # main 0.6 and one post-cursor 0.5: summed then clipped, the eye is
    # 0.6 - 0.5 = 0.1; clipping the pulse first would close it
    pulse = np.zeros(600)
    pulse[100:200] = 0.6
    pulse[200:300] = 0.5
    parameters = corner(pulse, curve=clip)
    delay = 1.5 * UI
    assert pda.eye_at(parameters, delay, 0.0, 0.0, q=0.0) == pytest.approx(0.1)

    clipped = corner(clip(pulse), curve=clip)
    assert pda.eye_at(clipped, delay, 0.0, 0.0, q=0.0) == pytest.approx(0.0, abs=1e-12)


def test_limit_compresses_a_large_eye():
    # summed linear levels +-0.3 clip to +-0.2: eye 0.4, not 0.6
    parameters = corner(rectangle(0.6), curve=clip)
    assert pda.eye_at(parameters, 0.5 * UI, 0.0, 0.0, q=0.0) == pytest.approx(0.4)


def test_noise_taken_before_the_curve():
    # levels +-0.3, Q sigma = 0.2: +-0.1 left, below the clip
    parameters = corner(rectangle(0.6), curve=clip)
    assert pda.eye_at(parameters, 0.5 * UI, 0.2 / Q, 0.0) == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Levels of a pattern
# ------------------------------------------------------------------------------

def test_levels_sit_at_mean_before_bit_zero():
    pulse = rectangle(0.4)
    times = np.array([-1e-9, 0.25e-9, 0.75e-9])
    assert pda.levels(pulse, [1, 0], STEP, UI, times) == pytest.approx([0.0, 0.2, -0.2])


def test_periodic_levels_match_a_long_pattern():
    pulse = triangle(0.3, size=900)
    bits = prbs(7, 127)
    wave = pda.periodic_levels(pulse, bits, STEP, UI)
    times = 127 * UI * 3 + STEP * np.arange(wave.size)
    direct = pda.levels(pulse, bits * 5, STEP, UI, times)
    assert wave == pytest.approx(direct, abs=1e-12)


def test_dc_level():
    assert pda.dc_level(rectangle(0.4), STEP, UI) == pytest.approx(0.4)
    assert pda.dc_level(triangle(0.4), STEP, UI) == pytest.approx(0.4, rel=1e-3)


def test_curve_without_crossing_fails():
    parameters = corner(triangle(0.4), curve=lambda x: np.abs(x) + 0.01)
    with pytest.raises(ValueError):
        pda.threshold(parameters)


# ------------------------------------------------------------------------------
# Eye of the deck's bits
# ------------------------------------------------------------------------------

VICTIM = prbs(7, 80)


def test_deck_eye_of_a_clean_pulse():
    parameters = corner(rectangle(0.4))
    height, centre = pda.deck_eye(parameters, VICTIM, (VICTIM, VICTIM), 10 * UI, 60)
    assert height == pytest.approx(0.4)
    assert 0.25 * UI < centre < 0.75 * UI


def test_deck_eye_follows_aggressor_order_and_sign():
    # aggressor 1 repeats the victim's bits, aggressor 2 inverts them
    inverse = [1 - bit for bit in VICTIM]
    quiet = np.zeros(600)
    cases = [((rectangle(0.1), quiet), 0.5), ((quiet, rectangle(0.1)), 0.3),
             ((rectangle(-0.1), quiet), 0.3), ((quiet, rectangle(-0.1)), 0.5)]
    for aggressors, height in cases:
        parameters = corner(rectangle(0.4), aggressors)
        assert pda.deck_eye(parameters, VICTIM, (VICTIM, inverse), 10 * UI, 60)[0] == pytest.approx(height)


def test_deck_eye_matches_eye_height_on_the_same_waveform():
    parameters = synthetic()
    aggressors = (prbs(9, 80, seed=0x1A5), prbs(11, 80, seed=0x5C3))
    height, centre = pda.deck_eye(parameters, VICTIM, aggressors, 12 * UI, 60)

    times = np.arange(0, 80 * UI, 10e-12)
    linear = pda.levels(parameters.victim, VICTIM, parameters.step, UI, times)
    for pulse, bits in zip(parameters.aggressors, aggressors):
        linear += pda.levels(pulse, bits, parameters.step, UI, times)
    direct = eye_height(times, pda.limit(parameters, linear), VICTIM[12:72], 12 * UI, UI, 0.55,
                        (0, 3 * UI), 10e-12)
    assert (height, centre) == pytest.approx(direct)


def short_rectangle(height, width=150e-12):
    pulse = np.zeros(600)
    pulse[:int(round(width / STEP))] = height
    return pulse


@pytest.mark.parametrize("delay, height, centre", [(0.0, 0.4, 290e-12), (350e-12, 0.4, 140e-12),
                                                   (250e-12, 0.3, None), (150e-12, 0.3, None)])
def test_deck_eye_with_delayed_aggressors(delay, height, centre):
    # an inverted aggressor 150 ps long closes 0.1 of the eye where it lies;
    # 350 ps late it leaves 0 to 340 ps clear, 250 ps late no 0.55 UI window
    inverse = [1 - bit for bit in VICTIM]
    parameters = corner(rectangle(0.4), (short_rectangle(0.1), np.zeros(600)))
    found = pda.deck_eye(parameters, VICTIM, (inverse, VICTIM), 10 * UI, 60, aggressor_delay=delay)
    assert found[0] == pytest.approx(height)
    if centre is not None:
        assert found[1] == pytest.approx(centre, abs=15e-12)


def test_deck_eye_delay_moves_the_second_aggressor_too():
    inverse = [1 - bit for bit in VICTIM]
    parameters = corner(rectangle(0.4), (np.zeros(600), short_rectangle(0.1)))
    found = pda.deck_eye(parameters, VICTIM, (VICTIM, inverse), 10 * UI, 60, aggressor_delay=350e-12)
    assert found[0] == pytest.approx(0.4) and found[1] == pytest.approx(140e-12, abs=15e-12)


@pytest.mark.parametrize("delay", [-10e-12, UI])
def test_deck_eye_refuses_a_delay_outside_the_ui(delay):
    with pytest.raises(ValueError):
        pda.deck_eye(synthetic(), VICTIM, (VICTIM, VICTIM), 10 * UI, 60, aggressor_delay=delay)


@pytest.mark.parametrize("first, count, aggressors", [(10.5 * UI, 60, 2), (10 * UI, 75, 2), (-UI, 60, 2),
                                                      (10 * UI, 60, 1)])
def test_deck_eye_refuses_bad_bits(first, count, aggressors):
    with pytest.raises(ValueError):
        pda.deck_eye(synthetic(), VICTIM, (VICTIM,) * aggressors, first, count)
