# ------------------------------------------------------------------------------
# prbs.py    PRBS patterns, checker and photocurrent sources
# ------------------------------------------------------------------------------

TAPS = {7: (7, 6), 9: (9, 5), 11: (11, 9)}


def prbs(order, count, seed=1):
    """Fibonacci LFSR x^order + x^tap + 1, newest bit first out."""
    first, second = TAPS[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("PRBS seed must be non-zero")

    bits = []
    for _ in range(count):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & mask
        bits.append(bit)
    return bits


def self_sync_errors(bits, order=7):
    """Errors of a self-synchronising checker after its first `order` bits."""
    first, second = TAPS[order]
    errors = 0
    for n in range(order, len(bits)):
        predicted = bits[n - first] ^ bits[n - second]
        errors += predicted != bits[n]
    return errors


def align(received, sent):
    """Shift of `sent` that matches `received` best, and its error count."""
    if len(received) == 0:
        raise ValueError("no received bits to compare")
    if len(sent) < len(received):
        raise ValueError("sent pattern shorter than the received bits")

    best_shift, best_errors = None, None
    for shift in range(len(sent) - len(received) + 1):
        errors = sum(r != s for r, s in zip(received, sent[shift:]))
        if best_errors is None or errors < best_errors:
            best_shift, best_errors = shift, errors
    return best_shift, best_errors


# ------------------------------------------------------------------------------
# Photocurrent source
# ------------------------------------------------------------------------------

def photocurrent_pwl(bits, ui, low, high, hold, ramp):
    """(time, current) corners: the mean for `hold`, then bits whose edges cross
    half way at hold + n * ui."""
    if ramp <= 0 or ramp >= ui:
        raise ValueError("edge ramp must lie between 0 and one UI")

    mean = 0.5 * (low + high)
    points = [(0.0, mean)]
    level = mean
    for n, bit in enumerate(bits):
        start = hold + n * ui - 0.5 * ramp
        target = high if bit else low
        if target != level:
            points.append((max(start, points[-1][0]), level))
            points.append((start + ramp, target))
            level = target
    points.append((hold + len(bits) * ui, level))

    cleaned = [points[0]]
    for time, value in points[1:]:
        if time > cleaned[-1][0]:
            cleaned.append((time, value))
    return cleaned


def pwl_text(points, name, plus, minus, per_line=4):
    """A SPICE current source through PWL corners, wrapped on + lines."""
    pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for n in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[n:n + per_line]))
    lines.append("+ )")
    return "\n".join(lines)
