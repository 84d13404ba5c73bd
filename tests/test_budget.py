# ------------------------------------------------------------------------------
# test_budget.py    Timing and voltage budget terms
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest
from scipy.stats import norm

from tabrec import budget
from tabrec.parameters import synthetic
from tabrec.pda import Q_1E12

UI   = 500e-12
STEP = 5e-12


def triangle(height, size=600):
    times = STEP * np.arange(size)
    return height * np.clip(1 - np.abs(times - UI) / UI, 0, None)


def corner(**changes):
    curve_in = np.linspace(-2, 2, 401)
    values = dict(step=STEP, victim=triangle(0.4), aggressors=(triangle(0.04), np.zeros(600)),
                  curve_in=curve_in, curve_out=curve_in, noise=0.01, jitter=3e-12,
                  skew=np.zeros((64, 4)), trim_shift=2e-12)
    values.update(changes)
    return dataclasses.replace(synthetic(), **values)


# ------------------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("skew, error", [((0, 4, 0, 4), 4), ((0, 4, 0, -4), 0), ((0, 0, 6, 0), 6),
                                         ((0, 2, 0, 6), 4), ((0, 6, 0, 2), 4), ((1, 5, 1, 5), 4),
                                         ((0, 2, 10, 2), 8), ((0, -3, 0, -3), 3)])
def test_skew_error(skew, error):
    assert budget.skew_error(tuple(1e-12 * value for value in skew)) == pytest.approx(1e-12 * error)


def code_table(rows):
    """Skews of every code at (0, 1, 0, 1) ps but the codes given."""
    skews = np.tile([0.0, 1e-12, 0.0, 1e-12], (64, 1))
    for code, row in rows.items():
        skews[code] = 1e-12 * np.array(row)
    return skews


@pytest.mark.parametrize("rows, error, code", [
    ({5: (0, 4, 0, 4), 50: (0, 0, 6, 0)}, 6, 50),
    ({5: (0, 0, 6, 0), 50: (0, 4, 0, 4)}, 6, 5),
    ({12: (0, -7, 0, -7), 13: (0, 2, 10, 2)}, 8, 13),
    ({12: (0, 2, 10, 2), 13: (0, -7, 0, -7)}, 8, 12),
    ({}, 1, 0)])
def test_worst_skew_takes_the_worst_code(rows, error, code):
    assert budget.worst_skew(code_table(rows)) == (pytest.approx(1e-12 * error), code)


def test_worst_code_sets_the_skew_term():
    # the mean of codes 5 and 50 would give 0.5 ps a side, the worst code 6 ps
    skews = code_table({5: (0, 0, 6, 0), 50: (0, 0, -6, 0)})
    terms = budget.timing(corner(skew=skews), UI, 10e-12)
    assert terms["skew_ui"] == pytest.approx(6e-12 / UI)


@pytest.mark.parametrize("skews", [np.zeros((64, 3)), np.zeros((0, 4)), np.zeros(4),
                                   code_table({9: (0, float("nan"), 0, 0)})])
def test_worst_skew_of_a_garbled_table_fails(skews):
    with pytest.raises(ValueError):
        budget.worst_skew(skews)


# ------------------------------------------------------------------------------
# Dither
# ------------------------------------------------------------------------------

def normal_words(count, sigma, mean=0.0):
    """Errors placed at the normal distribution's quantiles, a known tail."""
    return mean + sigma * norm.ppf((np.arange(count) + 0.5) / count)


def test_dither_at_its_probability():
    # 1e-4 of a normal tail lies beyond 3.719 sigma
    errors = normal_words(200000, 2e-12)
    assert budget.dither_quantile(errors) == pytest.approx(3.719 * 2e-12, rel=0.005)
    assert budget.dither_quantile(errors, 1e-3) == pytest.approx(3.090 * 2e-12, rel=0.005)


@pytest.mark.parametrize("mean", [1e-12, -1e-12])
def test_dither_takes_the_wider_side(mean):
    errors = normal_words(200000, 2e-12, mean)
    assert budget.dither_quantile(errors) == pytest.approx(3.719 * 2e-12 + 1e-12, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_dither_tails_of_unequal_width(sign):
    # a wide tail on one side and a narrow one on the other, in both orders
    errors = np.concatenate([np.abs(normal_words(100000, 3e-12)), -np.abs(normal_words(100000, 1e-12))])
    assert budget.dither_quantile(sign * errors) == pytest.approx(3.719 * 3e-12, rel=0.005)


def test_dither_ignores_a_word_past_its_probability():
    errors = normal_words(200000, 2e-12)
    errors[0] = -50e-12
    assert budget.dither_quantile(errors) == pytest.approx(3.719 * 2e-12, rel=0.005)


def test_dither_needs_words_beyond_it():
    # 32,000 words leave 3.2 beyond 1e-4, 20,000 only 2
    budget.dither_quantile(normal_words(32000, 2e-12))
    with pytest.raises(ValueError, match="3 needed"):
        budget.dither_quantile(normal_words(20000, 2e-12))


@pytest.mark.parametrize("errors", [[], [1e-12] * 39999 + [float("nan")]])
def test_dither_of_missing_or_garbled_errors_fails(errors):
    with pytest.raises(ValueError, match="missing or not finite"):
        budget.dither_quantile(errors)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_timing_terms():
    # triangle 0.4 with a 0.04 triangle aggressor: half width 0.5 - 0.05 - Q sigma / h
    parameters = corner(skew=np.tile([0.0, 4e-12, 0.0, 4e-12], (64, 1)))
    terms = budget.timing(parameters, UI, 10e-12)
    half = 0.5 - 0.05 - Q_1E12 * 0.01 / 0.4
    assert terms["half_width_ui"] == pytest.approx(half, abs=0.002)
    assert terms["rj_ui"] == pytest.approx(7.03 * 3 / 500)
    assert terms["dither_ui"] == pytest.approx(0.02)
    assert terms["skew_ui"] == pytest.approx(0.008)
    assert terms["trim_shift_ui"] == pytest.approx(0.004)
    assert terms["aperture_ui"] == pytest.approx(0.02)
    used = terms["rj_ui"] + 0.02 + 0.008 + 0.004 + 0.02
    assert terms["margin_ui"] == pytest.approx(terms["half_width_ui"] - used)


def test_doubled_jitter_costs_its_share():
    base = budget.timing(corner(), UI, 0.0)["margin_ui"]
    doubled = budget.timing(corner(jitter=6e-12), UI, 0.0)["margin_ui"]
    assert base - doubled == pytest.approx(7.03 * 3 / 500)


def test_voltage_levels():
    levels = budget.voltage(corner(), UI)
    assert levels["signal_ua"] == pytest.approx(20.0, rel=1e-3)
    assert levels["isi_ua"] == pytest.approx(0.0, abs=1e-3)
    assert levels["crosstalk_ua"] == pytest.approx(2.0, rel=1e-3)
    assert levels["q_vertical"] == pytest.approx((0.2 - 0.02) / 0.01, rel=1e-3)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_name_their_assumptions():
    figures = budget.figures(synthetic())
    assert figures["noise_ua"] == 2.0 and figures["rj_ps"] == 3.0
    for name in ("margin_ui", "eye_mv", "dither_ui", "half_width_ui", "rj_ui", "skew_ui",
                 "trim_shift_ui", "aperture_ui", "crosstalk_ui", "inl_deg"):
        assert np.isfinite(figures[name])
    spent = sum(figures[name] for name in ("rj_ui", "dither_ui", "skew_ui", "trim_shift_ui", "aperture_ui"))
    assert figures["margin_ui"] == pytest.approx(figures["half_width_ui"] - spent)
    assert 0.01 < figures["dither_ui"] < 0.08
    assert figures["eye_mv"] < figures["eye_pda_mv"] <= 400
