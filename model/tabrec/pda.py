# ------------------------------------------------------------------------------
# pda.py    Peak-distortion eye of the lane at the slicer input
# ------------------------------------------------------------------------------

import numpy as np

from tabrec.eye import eye_height

Q_1E12 = 7.03


# ------------------------------------------------------------------------------
# Linear levels and the LA's limiting
# ------------------------------------------------------------------------------

# A level is linear, about the photocurrent's mean: a bit b adds (b - 1/2) of
# its pulse, so the mean (and the deck's hold before bit 0) adds nothing.

def samples_per_ui(parameters):
    return int(round(parameters.ui / parameters.step))


def pulse_at(pulse, step, delays):
    """Pulse values at delays from its bit's start, zero outside the table."""
    delays = np.asarray(delays, dtype=float)
    return np.interp(delays, step * np.arange(pulse.size), pulse, left=0.0, right=0.0)


def levels(pulse, bits, step, ui, times):
    """Linear level at `times` for bits starting at 0, UI apart; before bit 0
    the source sits at its mean."""
    times = np.asarray(times, dtype=float)
    weights = np.asarray(bits, dtype=float) - 0.5
    span = pulse.size * step
    result = np.zeros(times.shape)
    for n in np.nonzero(weights)[0]:
        start = n * ui
        inside = (times >= start) & (times < start + span)
        if np.any(inside):
            result[inside] += weights[n] * pulse_at(pulse, step, times[inside] - start)
    return result


def periodic_levels(pulse, bits, step, ui):
    """One period of the linear level of `bits` repeated, on the pulse's grid."""
    size = int(round(ui / step))
    period = len(bits)
    chunks = -(-pulse.size // size)
    padded = np.zeros(chunks * size)
    padded[:pulse.size] = pulse
    padded = padded.reshape(chunks, size)

    weights = np.asarray(bits, dtype=float) - 0.5
    wave = np.zeros((period, size))
    for k in range(chunks):
        wave += np.roll(weights, k)[:, None] * padded[k][None, :]
    return wave.reshape(-1)


def dc_level(pulse, step, ui):
    """Level of a long run of ones less that of zeros."""
    return float(pulse.sum() * step / ui)


def limit(parameters, linear):
    """Slicer-input voltage through the LA's DC curve."""
    return np.interp(linear, parameters.curve_in, parameters.curve_out)


def threshold(parameters):
    """Linear level at which the slicer input crosses zero."""
    curve_in, curve_out = parameters.curve_in, parameters.curve_out
    if not curve_out[0] < 0 < curve_out[-1]:
        raise ValueError("the LA curve does not cross zero")
    index = int(np.nonzero(curve_out >= 0)[0][0])
    below, above = curve_out[index - 1], curve_out[index]
    fraction = -below / (above - below)
    return float(curve_in[index - 1] + fraction * (curve_in[index] - curve_in[index - 1]))


# ------------------------------------------------------------------------------
# Worst-case levels
# ------------------------------------------------------------------------------

def cursors(pulse, step, ui, delay):
    """Main cursor at `delay` after its bit's start and every other cursor,
    UI apart, that the pulse table covers."""
    first = delay - ui * np.floor(delay / ui)
    others = first + ui * np.arange(int(np.ceil((pulse.size * step - first) / ui)))
    others = others[np.abs(others - delay) > 0.5 * ui]
    return float(pulse_at(pulse, step, delay)), pulse_at(pulse, step, others)


def crosstalk_at(pulse, step, ui, delay):
    """Largest level one aggressor can add `delay` after the start of one of
    its own bits."""
    main, others = cursors(pulse, step, ui, delay)
    return 0.5 * (abs(main) + np.abs(others).sum())


def crosstalk(pulse, step, ui, resolution=None):
    """Largest level one aggressor can add at any victim sampling instant,
    over every phase of its bits against the victim's, and that phase's delay
    from its bit's start. Neighbouring lanes come from other transmitters, so
    every phase occurs. Between two points of the pulse table the sum of
    interpolated magnitudes is convex, so the table's own step finds its
    largest value."""
    resolution = step if resolution is None else resolution
    if not 0 < resolution <= step:
        raise ValueError(f"crosstalk: phase step {resolution:g} s must lie between 0 and the table's step")
    delays = np.arange(0.0, ui, resolution)
    levels = np.array([crosstalk_at(pulse, step, ui, delay) for delay in delays])
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(delays[worst])


def aggressor_spread(parameters):
    """Level both aggressors can add together, each at its own worst phase."""
    return sum(crosstalk(pulse, parameters.step, parameters.ui)[0] for pulse in parameters.aggressors)


def worst_levels(parameters, delays, aggressors=True):
    """Lowest linear level of a one and highest of a zero at each delay."""
    delays = np.atleast_1d(np.asarray(delays, dtype=float))
    low, high = np.empty(delays.size), np.empty(delays.size)
    crosstalk_level = aggressor_spread(parameters) if aggressors else 0.0
    for k, delay in enumerate(delays):
        main, others = cursors(parameters.victim, parameters.step, parameters.ui, delay)
        spread = 0.5 * np.abs(others).sum() + crosstalk_level
        low[k], high[k] = 0.5 * main - spread, -0.5 * main + spread
    return low, high


def openings(parameters, delays, sigma=0.0, q=Q_1E12, aggressors=True):
    """Linear half opening about the threshold, less q sigma of noise."""
    low, high = worst_levels(parameters, delays, aggressors)
    level = threshold(parameters)
    return np.minimum(low - level, level - high) - q * sigma


# ------------------------------------------------------------------------------
# Lock point and eye width
# ------------------------------------------------------------------------------

def lock_delay(parameters, bits):
    """Data sampling delay after a bit's start where a bang-bang loop settles:
    half a UI past the median crossing of the repeated pattern `bits`."""
    size = samples_per_ui(parameters)
    wave = periodic_levels(parameters.victim, bits, parameters.step, parameters.ui)
    wave = wave - threshold(parameters)
    period = len(bits)

    found = []
    for n in range(period):
        if bits[n] == bits[(n + 1) % period]:
            continue
        start = (n + 1) * size
        window = np.arange(start, start + 2 * size) % wave.size
        values = wave[window]
        sign = 1 if bits[(n + 1) % period] else -1
        index = np.nonzero(sign * values[:-1] < 0)[0]
        index = index[sign * values[index + 1] >= 0]
        if index.size == 0:
            raise ValueError("a transition of the pattern does not cross the threshold")
        k = index[0]
        fraction = values[k] / (values[k] - values[k + 1])
        found.append((k + fraction) * parameters.step)
    if not found:
        raise ValueError("the pattern has no transitions")
    return float(np.median(found)) + 0.5 * parameters.ui


def eye_edges(parameters, centre, sigma, q=Q_1E12, aggressors=True, resolution=0.5e-12):
    """Earliest and latest delay of the open interval around `centre`; both
    equal centre when the eye is closed there."""
    delays = np.arange(centre - parameters.ui, centre + parameters.ui + resolution, resolution)
    opening = openings(parameters, delays, sigma, q, aggressors)
    middle = int(np.argmin(np.abs(delays - centre)))
    if opening[middle] < 0:
        return centre, centre, False
    closed = np.nonzero(opening < 0)[0]
    left = closed[closed < middle]
    right = closed[closed > middle]
    if left.size == 0 or right.size == 0:
        raise ValueError("the eye stays open over two UI, so the pulse is no bit response")
    return float(delays[left[-1] + 1]), float(delays[right[0] - 1]), True


def half_width(parameters, centre, sigma, q=Q_1E12, aggressors=True):
    """Open time on the narrower side of `centre`, or minus the distance to
    the nearest open delay where the eye is closed at centre."""
    left, right, open_at_centre = eye_edges(parameters, centre, sigma, q, aggressors)
    if open_at_centre:
        return min(centre - left, right - centre)
    delays = np.arange(centre - parameters.ui, centre + parameters.ui, 0.5e-12)
    opening = openings(parameters, delays, sigma, q, aggressors)
    if np.all(opening < 0):
        return -parameters.ui
    return -float(np.min(np.abs(delays[opening >= 0] - centre)))


def eye_at(parameters, centre, sigma, spread, q=Q_1E12):
    """Slicer-input eye height over delays centre +- spread, with q sigma of
    linear noise taken off each side before the LA's curve."""
    delays = np.linspace(centre - spread, centre + spread, 41)
    low, high = worst_levels(parameters, delays)
    return float(np.min(limit(parameters, low - q * sigma) - limit(parameters, high + q * sigma)))


# ------------------------------------------------------------------------------
# Eye of the lane deck's bits
# ------------------------------------------------------------------------------

def deck_eye(parameters, victim_bits, aggressor_bits, first_bit_time, count, window=0.55,
             step=10e-12, aggressor_delay=0.0):
    """Model eye of the bits a lane deck sends, as tabrec.eye.eye_height takes
    it on the transistor waveform. first_bit_time is counted from the start of
    victim bit 0, the aggressors' bit 0 starts aggressor_delay after it, and
    each source sits at its mean before its bit 0."""
    ui = parameters.ui
    if not 0 <= aggressor_delay < ui:
        raise ValueError("the aggressors' delay must lie within one UI")
    first = int(round(first_bit_time / ui))
    if first < 0 or abs(first * ui - first_bit_time) > 1e-15:
        raise ValueError("the first compared bit must start a whole number of UI after bit 0")
    if len(aggressor_bits) != 2:
        raise ValueError("two aggressor patterns needed")
    if count < 2 or first + count > len(victim_bits):
        raise ValueError("the compared bits lie outside the victim pattern")
    if any(len(bits) < len(victim_bits) for bits in aggressor_bits):
        raise ValueError("aggressor patterns shorter than the victim's")

    times = np.arange(0.0, (first + count + 4) * ui, step)
    linear = levels(parameters.victim, victim_bits, parameters.step, ui, times)
    for pulse, bits in zip(parameters.aggressors, aggressor_bits):
        linear += levels(pulse, bits[:len(victim_bits)], parameters.step, ui, times - aggressor_delay)
    values = limit(parameters, linear)
    bits = list(victim_bits[first:first + count])
    return eye_height(times, values, bits, first_bit_time, ui, window, (0, 3 * ui), step)
