# ------------------------------------------------------------------------------
# cdr.py    Bit-level bang-bang CDR loop on the plant
# ------------------------------------------------------------------------------

import collections
import dataclasses

import numpy as np

from tabrec.parameters import CODES
from tabrec.plant import Plant

FRACTION   = 14              # fractional bits of phase and frequency
KP         = 4               # proportional step 2^-KP LSB a word
KI         = 12              # integral step 2^-KI LSB a word, per word
KP_LOW     = 4               # largest proportional step, 1/16 LSB
KI_RANGE   = (12, 15)        # KI = 15 turns the integral path off
KI_OFF     = 15
FREQ_LIMIT = 4095            # 2^-FRACTION LSB a word, about 1/4 LSB
WRAP       = CODES << FRACTION

# Words from a word's samples to the PI code that its vote sets, counted
# through the bench harness: the plant's demultiplexer and deser to the word
# register (two), bbpd's vote register (one), and the phase register, whose
# interpolator lines load on the same edge (one)
LATENCY    = 4


# ------------------------------------------------------------------------------
# Gain pairs
# ------------------------------------------------------------------------------

# With 4 words of latency the loop keeps its phase margin only while the
# proportional step stands far above the integral one (kp <= ki - 6), and
# pull-in from a cleared frequency register slips about
# (0.05 - 2^-kp)^2 / (2 x 2^-ki) LSB at 100 ppm, which kp + ki <= 18 holds
# below 0.25 UI (design review U9, V1). Without the integral path only the
# largest proportional step follows 100 ppm.

def kp_limit(ki):
    """Largest proportional gain admitted beside `ki`."""
    if not KI_RANGE[0] <= ki <= KI_RANGE[1]:
        raise ValueError(f"CDR gains: ki {ki} lies outside {KI_RANGE}")
    return KP_LOW if ki == KI_OFF else min(ki - 6, 18 - ki)


def admitted(kp, ki):
    return KI_RANGE[0] <= ki <= KI_RANGE[1] and KP_LOW <= kp <= kp_limit(ki)


def clamp_gains(kp, ki):
    """The pair that GAINS holds after a write of the 4-bit fields kp and ki,
    as regs clamps it: ki raised to 12 at least, then kp held between 4 and
    the largest admitted for that ki."""
    if not 0 <= kp <= 15 or not 0 <= ki <= 15:
        raise ValueError(f"CDR gains: kp {kp} and ki {ki} are not 4-bit fields")
    ki = max(ki, KI_RANGE[0])
    return min(max(kp, KP_LOW), kp_limit(ki)), ki


ADMITTED = tuple((kp, ki) for ki in range(KI_RANGE[0], KI_RANGE[1] + 1)
                 for kp in range(KP_LOW, kp_limit(ki) + 1))


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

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
    """The RTL's cdr_filter in integers of 2^-FRACTION LSB. update() takes the
    vote of bbpd's register: the phase adds the registered frequency and the
    proportional step, and the frequency takes the integral step, which so
    reaches the phase one word later."""

    def __init__(self, code, kp=KP, ki=KI):
        if not admitted(kp, ki):
            raise ValueError(f"CDR gains kp {kp}, ki {ki} are not a pair that GAINS admits: "
                             f"{', '.join(map(str, ADMITTED))}")
        self.phase = (code << FRACTION) + (1 << (FRACTION - 1))
        self.frequency = 0
        self.proportional = 1 << (FRACTION - kp)
        self.integral = 0 if ki == KI_OFF else 1 << (FRACTION - ki)

    def update(self, direction):
        self.phase = (self.phase + self.frequency + direction * self.proportional) % WRAP
        self.frequency = min(max(self.frequency + direction * self.integral, -FREQ_LIMIT), FREQ_LIMIT)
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
    distance = (parameters.decision + parameters.skew[:, 0] - delay) % ui
    distance = np.minimum(distance, ui - distance)
    return int(np.argmin(distance))


def track(parameters, ppm, delay, warm=4000, words=16000, seed=1, kp=KP, ki=KI, latency=LATENCY):
    """Run the loop on the plant at `ppm` from the code nearest `delay`, then
    record the D0 sampling error of each word. Every sample draws the plant's
    input noise, comparator noise and random jitter, so the votes carry both."""
    plant = Plant(parameters, seed=seed, ppm=ppm, light_at=-1.0, noise=True)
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
        instant = plant.time + parameters.decision[code] + parameters.skew[code, 0]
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
