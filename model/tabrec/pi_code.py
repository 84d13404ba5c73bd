# ------------------------------------------------------------------------------
# pi_code.py    Interpolator code to sign and thermometer lines
# ------------------------------------------------------------------------------

SEGMENTS = 16
CODES = 4 * SEGMENTS
LINES = ("signi", "signq", *(f"w{segment}" for segment in range(1, SEGMENTS + 1)))


def code_lines(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code!r} is not an integer from 0 to {CODES - 1}")
    quadrant, step = divmod(code, SEGMENTS)
    count = step if quadrant % 2 == 0 else SEGMENTS - step

    # Each sign takes its new value at the code where its input carries no weight.
    signi = int(not SEGMENTS <= code < 3 * SEGMENTS)
    signq = int(code < 2 * SEGMENTS)
    return signi, signq, tuple(int(count >= segment) for segment in range(1, SEGMENTS + 1))


def weights(code):
    signi, signq, lines = code_lines(code)
    count = sum(lines)
    return (SEGMENTS - count) * (1 if signi else -1), count * (1 if signq else -1)


def line_levels(code):
    signi, signq, lines = code_lines(code)
    return dict(zip(LINES, (signi, signq, *lines)))


def table():
    rows = ["code  signi  signq  w1..w16"]
    for code in range(CODES):
        signi, signq, lines = code_lines(code)
        rows.append(f"{code:4d}  {signi:5d}  {signq:5d}  {''.join(map(str, lines))}")
    return "\n".join(rows)


# ------------------------------------------------------------------------------
# Bench drive
# ------------------------------------------------------------------------------

# codes[0] until start, then each next code for hold seconds; sign_delay moves
# the sign lines against the segment lines, one value or one per step
def line_sources(codes, start, hold, edge, sign_delay=0.0):
    steps = len(codes) - 1
    delays = list(sign_delay) if isinstance(sign_delay, (list, tuple)) else [sign_delay] * steps
    if not codes or len(delays) != steps:
        raise ValueError("line sources need codes and one sign delay per step")
    if start <= edge or any(hold <= 2 * edge + abs(delay) for delay in delays):
        raise ValueError("line sources need a start and hold longer than their edges and delays")
    levels = [line_levels(code) for code in codes]
    text = []
    for line in LINES:
        points = [(0.0, levels[0][line])]
        for index in range(1, len(codes)):
            before, after = levels[index - 1][line], levels[index][line]
            if before != after:
                delay = delays[index - 1] if line.startswith("sign") else 0.0
                middle = start + (index - 1) * hold + delay
                points += [(middle - edge / 2, before), (middle + edge / 2, after)]
        pairs = " ".join(f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in points)
        text.append(f"v{line:<7} {line}_drive 0 pwl({pairs})")
        text.append(f"xr{line:<6} {line}_drive {line} 0 sky130_fd_pr__res_high_po w=0.69 l=1.0   $ 1 kOhm logic drive")
    return text


if __name__ == "__main__":
    print(table())
