# ------------------------------------------------------------------------------
# cdr.py    Bit-level bang-bang CDR loop on the plant
# ------------------------------------------------------------------------------

import collections
import dataclasses

import numpy as np

from tabrec.parameters import CODES
from tabrec.plant import Plant

FRACTION = 14                # fractional bits of phase and frequency
KP       = 4                 # proportional step 2^-KP LSB a word
KI       = 12                # integral step 2^-KI LSB a word, per word
LATENCY  = 3                 # words from a sample to its new PI code
WRAP     = CODES << FRACTION


def vote(data, edge):
    """sign(early - late) over one word; edge[k] lies between data[k] and
    data[k + 1], and data holds one bit more than edge."""
    early = late = 0
    for k, sample in enumerate(edge):
        if data[k] == data[k + 1]:
            continue
        if sample == data[k]:
            early += 1
        else:
            late += 1
    return (early > late) - (early < late)


class Filter:
    """The RTL's cdr_filter in integers of 2^-FRACTION LSB."""

    def __init__(self, code, kp=KP, ki=KI):
        self.phase = (code << FRACTION) + (1 << (FRACTION - 1))
        self.frequency = 0
        self.proportional = 1 << (FRACTION - kp)
        self.integral = 1 << (FRACTION - ki)

    def update(self, direction):
        self.frequency += direction * self.integral
        self.phase = (self.phase + direction * self.proportional + self.frequency) % WRAP
        return self.phase >> FRACTION


@dataclasses.dataclass
class Tracking:
    ppm:       float
    errors:    np.ndarray    # s, D0 sampling instant less the lock delay, each measured word
    codes:     np.ndarray
    frequency: float         # LSB a word at the end

    @property
    def worst(self):
        return float(np.max(np.abs(self.errors)))


def start_code(parameters, delay):
    """Code whose D0 instant lies nearest `delay` after a bit's start."""
    ui = parameters.ui
    distance = (parameters.decision + parameters.skew[0] - delay) % ui
    distance = np.minimum(distance, ui - distance)
    return int(np.argmin(distance))


def track(parameters, ppm, delay, warm=4000, words=16000, seed=1, kp=KP, ki=KI, latency=LATENCY):
    """Run the loop on the plant at `ppm` from the code nearest `delay`, then
    record the D0 sampling error of each word."""
    plant = Plant(parameters, seed=seed, ppm=ppm, light_at=-1.0)
    code = start_code(parameters, delay)
    loop = Filter(code, kp, ki)
    pending = collections.deque([code] * latency)
    trims = [0, 0, 0, 0]
    ui = parameters.ui

    errors, codes = [], []
    last_data = last_edge = None
    for word in range(warm + words):
        code = pending.popleft()
        plant.follow(code)
        instant = plant.time + parameters.decision[code] + parameters.skew[0]
        data, edge = [], []
        for _ in range(2):
            d, e, _ = plant.cycle(code, trims, True, False, False)
            data += d
            edge += e

        if last_data is None:
            direction = vote(data, edge[:-1])
        else:
            direction = vote([last_data] + data, [last_edge] + edge[:-1])
        last_data, last_edge = data[-1], edge[-1]
        pending.append(loop.update(direction))

        if word >= warm:
            error = (instant * plant.rate - delay) % ui
            errors.append(error - ui if error >= 0.5 * ui else error)
            codes.append(code)
    return Tracking(ppm, np.array(errors), np.array(codes), loop.frequency / (1 << FRACTION))
