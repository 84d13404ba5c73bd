# ------------------------------------------------------------------------------
# plant.py    Word-level lane model around the logic
# ------------------------------------------------------------------------------

import math
import numbers

import numpy as np

from tabrec.parameters import CODES
from tabrec.pda import dc_level, periodic_levels
from tabrec.prbs import prbs

PERIOD         = 1e-9        # bench clock
CLOCKS         = 4           # bench clock periods a clk250 cycle
QUARTER        = PERIOD / 4
CYCLES_PER_US  = 250
TRIM_LOW       = -32
TRIM_HIGH      = 31

# Offset loop's correction range at the TIA input, inside the dcoc bench's
# ends of about -69 and +196 uA (design review P2)
CORRECTION_LOW_UA  = -60.0
CORRECTION_HIGH_UA = 180.0

SIGNAL_PP_UA    = 40.0
PHOTOCURRENT_UA = 20.0        # PRBS mean of the 40 uA pp signal

# Input-referred TIA offset, one sigma of the linear split of the drawn TIA,
# above the mismatch run's 8.1 to 11.4 uA
OFFSET_SIGMA_UA = 13.0

# Closing calsw on live data leaves about 26 mV of a 200 mV level at the
# slicer (design review R4), so a calibration with the LA on still sees data.
CALSW_RESIDUAL = 0.13


def microamps(value, name, low=-math.inf):
    if isinstance(value, (bool, str)) or not isinstance(value, numbers.Real) or not math.isfinite(value) \
            or value < low:
        raise ValueError(f"plant: {name} {value!r} is not a current in uA")
    return float(value)


def default_patterns():
    return prbs(7, 127), (prbs(9, 511, seed=0x1A5), prbs(11, 2047, seed=0x5C3))


class Plant:
    """Data and edge decisions of one clk250 cycle for a PI code, trims and
    the front end's controls."""

    def __init__(self, parameters, seed=1, ppm=0.0, clock_start=0.0, light=True, light_at=0.0,
                 pattern=None, aggressor_patterns=None, noise=True, offsets=None,
                 photocurrent=PHOTOCURRENT_UA, input_offset=0.0, aggressor_delay=0.0):
        victim_bits, aggressor_bits = default_patterns()
        pattern = victim_bits if pattern is None else list(pattern)
        aggressor_patterns = aggressor_bits if aggressor_patterns is None else list(aggressor_patterns)
        if len(pattern) == 0 or len(aggressor_patterns) != 2 or any(len(bits) == 0 for bits in aggressor_patterns):
            raise ValueError("plant: a victim pattern and two aggressor patterns needed")
        offsets = parameters.offsets if offsets is None else tuple(offsets)
        if len(offsets) != 4:
            raise ValueError("plant: four comparator offsets needed")

        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.rate = 1.0 + 1e-6 * ppm
        self.light = bool(light)
        self.light_at = float(light_at)
        self.noise = bool(noise)
        self.offsets = np.array(offsets, dtype=float)
        self.photocurrent = photocurrent
        self.input_offset = microamps(input_offset, "input offset")

        # Waveforms of each repeated pattern, on the pulse grid
        step, ui = parameters.step, parameters.ui
        waves = [periodic_levels(parameters.victim, pattern, step, ui)]
        waves += [periodic_levels(pulse, bits, step, ui)
                  for pulse, bits in zip(parameters.aggressors, aggressor_patterns)]
        self.sizes = np.array([[wave.size] for wave in waves])
        self.bases = np.array([[0], [waves[0].size], [waves[0].size + waves[1].size]])
        self.delays = np.array([[0.0], [aggressor_delay], [aggressor_delay]])
        self.waves = np.concatenate(waves)
        self.volts_per_ua = dc_level(parameters.victim, step, ui) / SIGNAL_PP_UA
        self.drawn = np.empty((0, 3, 16))

        # Sampler instants within a clock period at each code: D0 E90 D180 E270
        self.placement = np.array([0.0, QUARTER, 2 * QUARTER, 3 * QUARTER]) + np.asarray(parameters.skew)
        self.edges = np.repeat(np.arange(CLOCKS) * PERIOD, 4) + np.tile(self.placement, CLOCKS)
        self.sampler = np.tile(np.arange(4), CLOCKS)

        first = int(np.ceil(-clock_start / PERIOD - 1e-9))
        self.clock_start = clock_start + first * PERIOD
        self.cycles = 0
        self.turns = 0
        self.code = None

        # Offset loop, capacitor discharged
        self.correction = CORRECTION_LOW_UA
        self.target = None
        self.travel_from = CORRECTION_LOW_UA
        self.travel_cycles = 0
        self.travel_left = 0

    # --------------------------------------------------------------------------
    # Time
    # --------------------------------------------------------------------------

    @property
    def time(self):
        return self.clock_start + (CLOCKS * self.cycles + self.turns) * PERIOD

    def follow(self, code):
        """Keep the sampling clock continuous across a code change, as div4
        follows ck0: a step over the modulo boundary moves a whole period."""
        if self.code is not None and code != self.code:
            decision = self.parameters.decision
            change = decision[code] - decision[self.code]
            change -= PERIOD * np.round(change / PERIOD)
            self.turns += int(round((decision[self.code] + change - decision[code]) / PERIOD))
        self.code = code

    # --------------------------------------------------------------------------
    # Offset loop
    # --------------------------------------------------------------------------

    # From a dark start the loop settles linearly in settle_us. Every other
    # change of the correction needed slews at one rate, which takes a lit
    # start at the default photocurrent from the bottom of the range in
    # railed_us. Railed stands high through every slew, where the transistor
    # flag rises only outside its steering range, and wherever the correction
    # needed lies outside the range, whose excess stays at the slicer input.

    @property
    def photocurrent(self):
        return self._photocurrent

    @photocurrent.setter
    def photocurrent(self, value):
        self._photocurrent = microamps(value, "average photocurrent", low=0.0)

    def lit(self, now):
        return self.light and now >= self.light_at

    def loop_state(self, now):
        """Railed flag and the linear slicer-input offset that the loop leaves."""
        needed = self.input_offset + (self.photocurrent if self.lit(now) else 0.0)
        target = min(max(needed, CORRECTION_LOW_UA), CORRECTION_HIGH_UA)
        if target != self.target:
            self.travel(target, now)
        railed = self.travel_left > 0 or needed != target
        return railed, (needed - self.correction) * self.volts_per_ua

    def travel(self, target, now):
        parameters = self.parameters
        if self.target is None and not self.lit(now):
            cycles = parameters.settle_us * CYCLES_PER_US
        else:
            span = PHOTOCURRENT_UA - CORRECTION_LOW_UA
            cycles = abs(target - self.correction) / span * parameters.railed_us * CYCLES_PER_US
        started = self.target is None
        self.target = target
        self.travel_from = self.correction
        self.travel_cycles = self.travel_left = int(round(cycles))
        self.advance(0)

        # Light from before time zero has slewed for that long
        if started and self.lit(now) and self.light_at < 0:
            self.advance(int(-self.light_at * 1e6 * CYCLES_PER_US))

    def advance(self, cycles):
        self.travel_left = max(self.travel_left - cycles, 0)
        if self.travel_left == 0:
            self.correction = self.target
        else:
            share = self.travel_left / self.travel_cycles
            self.correction = self.target - (self.target - self.travel_from) * share

    # --------------------------------------------------------------------------
    # One cycle
    # --------------------------------------------------------------------------

    def level(self, times):
        """Linear level of victim and aggressors at plant times."""
        position = (times - self.delays) * (self.rate / self.parameters.step)
        index = np.floor(position)
        fraction = position - index
        index = index.astype(np.int64)
        here = index % self.sizes
        after = (index + 1) % self.sizes
        values = self.waves[here + self.bases] * (1.0 - fraction) + self.waves[after + self.bases] * fraction
        return values.sum(axis=0)

    def draw(self):
        """Unit normal draws for jitter, input noise and comparator noise."""
        if self.drawn.shape[0] == 0:
            self.drawn = self.random.standard_normal((1024, 3, 16))
        values, self.drawn = self.drawn[0], self.drawn[1:]
        return values

    def cycle(self, code, trims, la_en, hold, cal):
        if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"plant: code {code!r} is not 0 to {CODES - 1}")
        if len(trims) != 4 or not all(TRIM_LOW <= int(trim) <= TRIM_HIGH and int(trim) == trim for trim in trims):
            raise ValueError(f"plant: four trims from {TRIM_LOW} to {TRIM_HIGH} needed, got {trims!r}")

        parameters = self.parameters
        self.follow(int(code))
        start = self.time
        railed, offset = self.loop_state(start)
        jitter, noise, sampler_noise = self.draw() if self.noise else (0.0, 0.0, 0.0)

        instants = start + parameters.decision[self.code] + self.edges[self.code] + parameters.jitter * jitter

        # Slicer input
        if la_en:
            linear = parameters.noise * noise + offset
            if self.lit(start):
                linear = linear + self.level(instants)
            slicer = np.interp(linear, parameters.curve_in, parameters.curve_out)
            if cal:
                slicer = CALSW_RESIDUAL * slicer
        else:
            slicer = 0.0

        # Comparators
        trim = parameters.trim_step * np.array(trims, dtype=float)
        decided = slicer + (self.offsets + trim)[self.sampler] + parameters.sampler_noise * sampler_noise
        bits = (decided > 0).astype(int)

        self.cycles += 1
        if not hold:
            self.advance(1)

        # D0 E90 D180 E270 in each clock: d0 e0 d1 e1, then d2 e2 d3 e3, ...
        return bits[0::2].tolist(), bits[1::2].tolist(), bool(railed)
