# ------------------------------------------------------------------------------
# loop.py    Margins and closed-loop pole of a broken loop
# ------------------------------------------------------------------------------

import math

import numpy as np

# Loop gain read at 10 MHz, fifty times the offset loop's unity gain
LOW = 10e6

# Least |1 + T| looked for up to here
RETURN_TOP = 10e9


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweep checks and reading
# ------------------------------------------------------------------------------

def checked(frequency, response, name):
    """Frequencies and a complex response as arrays, or LoopError."""
    try:
        frequency = np.asarray(frequency, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name}: not numbers ({error})") from None
    if frequency.ndim != 1 or frequency.size < 3 or response.shape != frequency.shape:
        raise LoopError(f"{name}: needs one value at each of three or more frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise LoopError(f"{name}: holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{name}: frequencies must be positive and rise")
    if frequency[0] > LOW or frequency[-1] < RETURN_TOP:
        raise LoopError(f"{name}: the sweep must run from {LOW:.3g} Hz to {RETURN_TOP:.3g} Hz")
    if np.any(response == 0):
        raise LoopError(f"{name}: holds a zero")
    return frequency, response


def value_at(frequency, values, point):
    """Values at `point`, linear in log frequency."""
    if np.iscomplexobj(values):
        return complex(value_at(frequency, values.real, point), value_at(frequency, values.imag, point))
    return float(np.interp(math.log(point), np.log(frequency), values))


def falling_crossing(frequency, values, level, start=LOW):
    """First frequency from `start` where `values` falls through `level`, linear
    in log frequency, or None."""
    first = np.searchsorted(frequency, start)
    for k in range(max(first, 1), frequency.size):
        if values[k - 1] >= level > values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            low, high = math.log(frequency[k - 1]), math.log(frequency[k])
            return math.exp(low + share * (high - low))
    return None


def phase_deg(frequency, response):
    """Unwrapped phase, on the branch that puts it within +-180 degrees at LOW."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    return phase - 360 * round(value_at(frequency, phase, LOW) / 360)


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def margins(frequency, loop):
    """Loop gain, unity crossing, phase and gain margins of T, and notes."""
    frequency, loop = checked(frequency, loop, "loop")
    gain_db = 20 * np.log10(np.abs(loop))
    phase = phase_deg(frequency, loop)
    notes = []

    # A loop that returns inverted at 10 MHz has its sign swapped
    if abs(value_at(frequency, phase, LOW)) > 90:
        raise LoopError("loop: T is not in phase with the drive at 10 MHz, so the feedback is positive")

    loop_gain = 10 ** (value_at(frequency, gain_db, LOW) / 20)
    if loop_gain <= 1:
        raise LoopError(f"loop: loop gain {loop_gain:.3g} at 10 MHz, no unity crossing")
    unity = falling_crossing(frequency, gain_db, 0.0)
    if unity is None:
        raise LoopError("loop: |T| stays above 1 to the end of the sweep")
    phase_margin = 180 + value_at(frequency, phase, unity)

    # Past the sweep's end the gain margin is unknown, so report the margin
    # where the phase came closest to -180 degrees beyond the unity crossing
    turn = falling_crossing(frequency, phase, -180.0)
    if turn is not None:
        gain_margin = -value_at(frequency, gain_db, turn)
    else:
        beyond = frequency >= unity
        closest = phase[beyond].argmin()
        turn = frequency[beyond][closest]
        gain_margin = -gain_db[beyond][closest]
        notes.append(f"the phase of T stays above -180 degrees up to {frequency[-1] / 1e9:.3g} GHz, so "
                     f"gain_margin_db is the margin at its lowest phase, {phase[beyond][closest]:.1f} "
                     f"degrees at {turn / 1e9:.3g} GHz")

    return dict(loop_gain=loop_gain, ugf_ghz=unity / 1e9, phase_margin_deg=phase_margin,
                gain_margin_db=gain_margin, gain_margin_ghz=turn / 1e9), notes


def least_return(frequency, loop, top=RETURN_TOP):
    """Least |1 + T| up to `top`, and its frequency, through a parabola in
    log frequency about the least sweep point."""
    frequency, loop = checked(frequency, loop, "loop")
    inside = frequency <= top
    level = np.abs(1 + loop[inside])
    k = int(level.argmin())
    if 0 < k < level.size - 1:
        x = np.log(frequency[k - 1:k + 2])
        a, b, c = np.polyfit(x - x[1], level[k - 1:k + 2], 2)
        if a > 0:
            shift = float(np.clip(-b / (2 * a), x[0] - x[1], x[2] - x[1]))
            return a * shift ** 2 + b * shift + c, frequency[k] * math.exp(shift)
    return level[k], frequency[k]


# ------------------------------------------------------------------------------
# Lag and closed-loop pole
# ------------------------------------------------------------------------------

def lag(frequency, zero):
    """Frequency where the zero node's response has fallen 3 dB from its
    10 MHz level. |H(LOW)/H|^2 = 1 + (f/p)^2 for one pole, so it is read
    linear in f^2, exact for one pole."""
    frequency, zero = checked(frequency, zero, "zero node")
    fall = np.abs(value_at(frequency, zero, LOW) / zero) ** 2
    first = np.searchsorted(frequency, LOW)
    for k in range(max(first, 1), frequency.size):
        if fall[k - 1] < 2 <= fall[k]:
            share = (2 - fall[k - 1]) / (fall[k] - fall[k - 1])
            return math.sqrt(frequency[k - 1] ** 2 + share * (frequency[k] ** 2 - frequency[k - 1] ** 2))
    raise LoopError("zero node: its response does not fall 3 dB within the sweep")


def loop_pole(frequency, loop, zero):
    """Natural frequency and Q of the dominant closed-loop pole of 1 + T with
    the zero node's lag taken out.

    T = A(s) H(s)/H(0), with H the zero node's response to the outputs, so
    T H(0)/H takes the lag out exactly, with no fit. What is left has two
    poles, the input node and the outputs, Tr = T0 / (1 + a1 s + a2 s^2), and
    1 + Tr = 0 at a2 s^2 + a1 s + 1 + T0 = 0. On the jw axis
    1/Tr = (1 - a2 w^2 + j a1 w) / T0, so Re(1/Tr) = -1 exactly at the natural
    frequency wn^2 = (1 + T0)/a2, Re(1/Tr) = 1/T0 at low frequency, and
    Im(1/Tr) T0/(1 + T0) = 2 zeta at wn.

    Read so, the pole needs no fit. Rational fits of three and four poles to
    the extracted loop put the dominant closed-loop pole between 1.0 and
    2.6 GHz with the fitted band and order, since the loop without the lag
    carries a complex pair near 3 GHz beside the input pole. The crossing is
    one defined point, exact for two poles, and a third pole enters only
    through a2.
    """
    frequency, loop = checked(frequency, loop, "loop")
    frequency, zero = checked(frequency, zero, "zero node")

    # H(0) is real: scale by the 10 MHz level and sign, not its phase there
    low = value_at(frequency, zero, LOW)
    inverse = zero / (loop * math.copysign(abs(low), low.real))
    gain = 1 / value_at(frequency, inverse.real, LOW)
    if gain <= 0:
        raise LoopError("loop: T without the lag is not positive at 10 MHz")

    natural = falling_crossing(frequency, inverse.real, -1.0)
    if natural is None:
        raise LoopError("loop: Re(1/T) without the lag never reaches -1, so no closed-loop pair")
    zeta = value_at(frequency, inverse.imag, natural) * gain / (2 * (1 + gain))
    if zeta <= 0:
        raise LoopError("loop: the closed loop without the lag has a pole in the right half plane")

    # Overdamped, the pair splits into two real poles and the lower leads
    dominant = natural if zeta <= 1 else natural * (zeta - math.sqrt(zeta ** 2 - 1))
    return dominant, 1 / (2 * zeta)


# ------------------------------------------------------------------------------
# Every figure
# ------------------------------------------------------------------------------

def analyse(frequency, loop, zero):
    """Figures of a loop T broken at the feedback gate and the zero node's
    response H, and notes on how they were read."""
    found, notes = margins(frequency, loop)
    least, where = least_return(frequency, loop)
    lag_hz = lag(frequency, zero)
    pole_hz, quality = loop_pole(frequency, loop, zero)
    found.update(return_min=least, return_min_ghz=where / 1e9, lag_ghz=lag_hz / 1e9,
                 loop_pole_ghz=pole_hz / 1e9, loop_pole_q=quality,
                 zero_to_loop_pole=lag_hz / pole_hz)
    return found, notes
