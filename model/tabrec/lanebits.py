# ------------------------------------------------------------------------------
# lanebits.py    Received words, bang-bang votes and supply energy
# ------------------------------------------------------------------------------

import numpy as np


def crossings(times, values, level, rising=True):
    """Times where a waveform crosses `level`, interpolated."""
    values = np.asarray(values, dtype=float) - level
    times = np.asarray(times, dtype=float)
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    fraction = values[index] / (values[index] - values[index + 1])
    return times[index] + fraction * (times[index + 1] - times[index])


def sample_words(times, lines, clock, vdd, start, stop):
    """Logic levels of each line at every rising clock edge in [start, stop]."""
    edges = crossings(times, clock, 0.5 * vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise ValueError("no clock edge inside the compare window")

    words = []
    for edge in edges:
        levels = [float(np.interp(edge, times, line)) for line in lines]
        for level in levels:
            if 0.2 * vdd < level < 0.8 * vdd:
                raise ValueError(f"line at {level:.3f} V mid-swing at {edge:.4e} s")
        words.append([int(level > 0.5 * vdd) for level in levels])
    return edges, words


def serial_bits(words, order):
    """One serial stream from parallel words; `order` lists line indices oldest first."""
    return [word[line] for word in words for line in order]


def votes(data, edge):
    """Early and late counts: edge[n] lies between data[n] and data[n + 1]."""
    if len(edge) != len(data) - 1:
        raise ValueError("need one edge sample between each pair of data bits")
    early = late = 0
    for n, sample in enumerate(edge):
        if data[n] == data[n + 1]:
            continue
        if sample == data[n]:
            early += 1
        else:
            late += 1
    return early, late


def energy_per_bit(times, current, vdd, start, stop, bit_rate):
    """Supply energy per bit in pJ from the current drawn out of vdd."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no current samples inside the window")
    charge = np.trapezoid(current[inside], times[inside])
    power = vdd * charge / (times[inside][-1] - times[inside][0])
    return power / bit_rate * 1e12


def sampling_offset(times, slicer, clock, vdd, start, stop, ui, aperture):
    """Mean offset of a sampler's instants (rising clock crossings of vdd/2 plus
    the aperture) from the eye centre, half a UI past the mean crossing phase of
    the slicer input through zero. Positive is late. Phases are taken on a
    circle of one UI, so a crossing cluster that wraps is one cluster."""
    times = np.asarray(times, dtype=float)
    slicer = np.asarray(slicer, dtype=float)
    edges = np.concatenate([crossings(times, slicer, 0.0), crossings(times, slicer, 0.0, rising=False)])
    edges = edges[(edges >= start) & (edges <= stop)]
    instants = crossings(times, clock, 0.5 * vdd) + aperture
    instants = instants[(instants >= start) & (instants <= stop)]
    if edges.size < 2:
        raise ValueError("the slicer input crosses zero fewer than twice in the window")
    if instants.size == 0:
        raise ValueError("no sampling clock edge inside the window")

    turn = np.exp(2j * np.pi * edges / ui).mean()
    if abs(turn) < 0.5:
        raise ValueError("the slicer input's crossings spread over the whole UI")
    centre = (np.angle(turn) / (2 * np.pi) + 0.5) * ui
    offsets = (instants - centre + 0.5 * ui) % ui - 0.5 * ui
    return float(offsets.mean())
