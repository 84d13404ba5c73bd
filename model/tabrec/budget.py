# ------------------------------------------------------------------------------
# budget.py    Voltage and timing budget at an estimated 1e-12
# ------------------------------------------------------------------------------

import dataclasses

import numpy as np

from tabrec import cdr, pda
from tabrec.pda import Q_1E12
from tabrec.prbs import prbs
from tabrec.steps import step

ASSUMED_NOISE      = 2e-6    # A rms at the photodiode
APERTURE           = 10e-12  # slicer aperture and setup, per side
PPM                = 100.0
FULL               = 40e-6

# Dither: the tracking error that one word in 10,000 passes on a side, the
# rarest level that the two 16,000-word runs resolve (3.2 words beyond it)
DITHER_PROBABILITY = 1e-4
RESOLVED_WORDS     = 3       # words a quantile needs beyond it


def skew_error(skew):
    """Worst offset of a data sampler from the eye centre at one code, where
    the loop balances the votes of both edge samplers (design review M4)."""
    e90, d180, e270 = (value - skew[0] for value in skew[1:])
    edges = 0.5 * (e90 + e270)
    return max(abs(edges), abs(d180 - edges))


def worst_skew(skews):
    """Largest skew error over the codes and its code. At +-100 ppm the loop
    walks every code, so no code's skew can be averaged away."""
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 2 or skews.shape[0] == 0 or skews.shape[1] != 4 or not np.all(np.isfinite(skews)):
        raise ValueError("skew: four finite decision errors needed at each code")
    errors = [skew_error(row) for row in skews]
    code = int(np.argmax(errors))
    return errors[code], code


def dither_quantile(errors, probability=DITHER_PROBABILITY):
    """Tracking error passed with `probability` per word: the larger of the
    late (positive) and early (negative) one-sided quantiles."""
    errors = np.asarray(errors, dtype=float).ravel()
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("dither: tracking errors missing or not finite")
    if not 0 < probability < 0.5:
        raise ValueError(f"dither: probability {probability} is not between 0 and 0.5")
    if errors.size * probability < RESOLVED_WORDS:
        raise ValueError(f"dither: {errors.size} words leave {errors.size * probability:.1f} beyond "
                         f"the {probability:g} quantile, {RESOLVED_WORDS} needed")
    late = np.quantile(errors, 1.0 - probability)
    early = -np.quantile(errors, probability)
    return float(max(late, early))


def dither(parameters, delay):
    """D0 tracking error of the loop at the dither probability over the runs
    at +100 and -100 ppm together. The static skew is kept out here and
    budgeted on its own."""
    centred = dataclasses.replace(parameters, skew=np.zeros_like(parameters.skew))
    runs = [cdr.track(centred, ppm, delay) for ppm in (PPM, -PPM)]
    return dither_quantile(np.concatenate([run.errors for run in runs])), runs


def timing(parameters, delay, tracking):
    """Per-side terms in UI and the margin left."""
    ui = parameters.ui
    sigma = parameters.noise
    terms = {
        "half_width_ui":  pda.half_width(parameters, delay, sigma) / ui,
        "rj_ui":          Q_1E12 * parameters.jitter / ui,
        "dither_ui":      tracking / ui,
        "skew_ui":        worst_skew(parameters.skew)[0] / ui,
        "trim_shift_ui":  parameters.trim_shift / ui,
        "aperture_ui":    APERTURE / ui,
    }
    terms["margin_ui"] = terms["half_width_ui"] - sum(value for name, value in terms.items()
                                                      if name != "half_width_ui")
    return terms


def voltage(parameters, delay):
    """Input-referred levels at the lock delay, in uA of photocurrent."""
    gain = pda.dc_level(parameters.victim, parameters.step, parameters.ui) / FULL
    main, others = pda.cursors(parameters.victim, parameters.step, parameters.ui, delay)
    isi = 0.5 * abs(others).sum()
    crosstalk = pda.aggressor_spread(parameters)
    opening = pda.openings(parameters, [delay])[0]
    return {"signal_ua": 1e6 * 0.5 * main / gain, "isi_ua": 1e6 * isi / gain,
            "crosstalk_ua": 1e6 * crosstalk / gain, "q_vertical": opening / parameters.noise}


def figures(parameters):
    """Every figure of the model at one corner."""
    ui = parameters.ui
    with step("lock delay"):
        delay = pda.lock_delay(parameters, prbs(7, 127))
    with step("CDR simulation at +100 and -100 ppm"):
        worst, runs = dither(parameters, delay)

    with step("PDA eye and budget"):
        terms = timing(parameters, delay, worst)
        alone = pda.half_width(parameters, delay, parameters.noise, aggressors=False)
        result = {
            "margin_ui":        terms["margin_ui"],
            "eye_mv":           1e3 * pda.eye_at(parameters, delay, parameters.noise, Q_1E12 * parameters.jitter),
            "noise_ua":         1e6 * ASSUMED_NOISE,
            "rj_ps":            1e12 * parameters.jitter,
            "dither_ui":        terms["dither_ui"],
            "half_width_ui":    terms["half_width_ui"],
            "rj_ui":            terms["rj_ui"],
            "skew_ui":          terms["skew_ui"],
            "skew_code":        worst_skew(parameters.skew)[1],
            "trim_shift_ui":    terms["trim_shift_ui"],
            "aperture_ui":      terms["aperture_ui"],
            "crosstalk_ui":     (alone - pda.half_width(parameters, delay, parameters.noise)) / ui,
            "inl_deg":          parameters.inl_deg,
            "lock_ps":          1e12 * delay,
            "eye_pda_mv":       1e3 * pda.eye_at(parameters, delay, 0.0, 0.0, q=0.0),
            "eye_window_mv":    eye_window(parameters, delay),
            "tracking_mean_ps": 1e12 * max((abs(run.errors.mean()) for run in runs)),
            "tracking_worst_ui": max(run.worst for run in runs) / ui,
            "dither_probability": DITHER_PROBABILITY,
            "ppm":              PPM,
        }
        result.update(voltage(parameters, delay))
        result.update(aggressor_phases(parameters, delay))
    return result


def aggressor_phases(parameters, delay):
    """Each aggressor's worst phase, as the delay of its bits after the
    victim's that puts it at the lock delay, and both aggressors' linear
    level at their worst phase and bit-aligned, in mV."""
    found = {"crosstalk_mv": 1e3 * pda.aggressor_spread(parameters),
             "crosstalk_aligned_mv": 1e3 * sum(pda.crosstalk_at(pulse, parameters.step, parameters.ui, delay)
                                               for pulse in parameters.aggressors)}
    for name, pulse in zip(("aggressor1", "aggressor3"), parameters.aggressors):
        _, worst = pda.crosstalk(pulse, parameters.step, parameters.ui)
        found[f"{name}_phase_ps"] = 1e12 * ((delay - worst) % parameters.ui)
    return found


def eye_window(parameters, delay, window=0.55):
    """Noise-free PDA eye at the slicer over the best 0.55 UI window, in mV."""
    ui = parameters.ui
    delays = np.arange(delay - ui, delay + ui, 2e-12)
    low, high = pda.worst_levels(parameters, delays)
    opening = pda.limit(parameters, low) - pda.limit(parameters, high)
    span = int(round(window * ui / 2e-12))
    return 1e3 * max(opening[k:k + span + 1].min() for k in range(opening.size - span))
