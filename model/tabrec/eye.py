# ------------------------------------------------------------------------------
# eye.py    Eye opening of a sampled waveform against the sent bits
# ------------------------------------------------------------------------------

import numpy as np


def distinct_points(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape:
        raise ValueError("waveform needs matching time and value arrays")
    if np.any(np.diff(times) < 0):
        raise ValueError("waveform times must rise")
    # a simulator writes a breakpoint's time twice, keep its last value
    keep = np.append(np.diff(times) > 0, True)
    times, values = times[keep], values[keep]
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds a value that is not finite")
    return times, values


def resample(times, values, step):
    """Waveform on a uniform grid; times must rise."""
    times, values = distinct_points(times, values)
    grid = np.arange(times[0], times[-1], step)
    return grid, np.interp(grid, times, values)


def smooth_resample(times, values, step):
    """Waveform on a uniform grid through a cubic spline. Straight lines
    between a simulator's time points cut the tops of the eye by 1 % at
    30 ps steps, where the spline stays within 0.3 % of a 10 ps run."""
    from scipy.interpolate import CubicSpline
    times, values = distinct_points(times, values)
    if times.size < 4:
        raise ValueError("a spline needs four time points")
    grid = np.arange(times[0], times[-1], step)
    return grid, CubicSpline(times, values)(grid)


def opening_scan(times, values, bits, first_bit, ui, delays):
    """Vertical opening for each delay in `delays` (seconds after each bit start)."""
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("bits must hold both ones and zeros")

    starts = first_bit + ui * np.arange(bits.size)
    result = np.empty(len(delays))
    for k, delay in enumerate(delays):
        instants = starts + delay
        if instants[0] < times[0] or instants[-1] > times[-1]:
            raise ValueError("sampling instants fall outside the waveform")
        samples = np.interp(instants, times, values)
        result[k] = samples[bits == 1].min() - samples[bits == 0].max()
    return result


def eye_height(times, values, bits, first_bit, ui, window, delay_range, step):
    """Best placement of a `window`-wide sampling window (in UI) over delays in
    delay_range: the opening is the least over the window. Returns the height
    and the delay of the window's centre."""
    low, high = delay_range
    delays = np.arange(low, high + 0.5 * step, step)
    openings = opening_scan(times, values, bits, first_bit, ui, delays)

    span = int(round(window * ui / step))
    if span < 1 or span >= delays.size:
        raise ValueError("window does not fit the delay range")
    worst = np.array([openings[k:k + span + 1].min()
                      for k in range(delays.size - span)])
    best = int(np.argmax(worst))
    return float(worst[best]), float(delays[best] + 0.5 * span * step)
