# ------------------------------------------------------------------------------
# test_pi_code.py    Interpolator code lines
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from tabrec.pi_code import CODES, code_lines, line_sources, weights

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_each_step_moves_one_segment():
    for code in range(CODES):
        before = code_lines(code)[2]
        after = code_lines((code + 1) % CODES)[2]
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_signs_flip_only_into_zero_weight():
    flips = 0
    for code in range(CODES):
        following = (code + 1) % CODES
        signi, signq, _ = code_lines(code)
        next_i, next_q, _ = code_lines(following)
        weight_i, weight_q = weights(following)
        if next_i != signi:
            assert weight_i == 0
            flips += 1
        if next_q != signq:
            assert weight_q == 0
            flips += 1
    assert flips == 4


def test_thermometer_is_contiguous():
    for code in range(CODES):
        segments = code_lines(code)[2]
        count = sum(segments)
        assert segments == tuple([1] * count + [0] * (16 - count))


def test_phase_rises_through_one_turn():
    # Q lags I by a quarter period, so a Q weight delays the output
    angles = [math.atan2(weights(code)[1], weights(code)[0]) % (2 * math.pi) for code in range(CODES)]
    steps = [(angles[(k + 1) % CODES] - angles[k]) % (2 * math.pi) for k in range(CODES)]
    assert all(0 < step < math.pi / 8 for step in steps)
    assert sum(steps) == pytest.approx(2 * math.pi)


def test_out_of_range_code_fails():
    for bad in (-1, CODES, 1.5, True, "3"):
        with pytest.raises(ValueError):
            code_lines(bad)


# ------------------------------------------------------------------------------
# Bench drive
# ------------------------------------------------------------------------------

def edges(text, line):
    source = next(entry for entry in text if entry.startswith(f"v{line} "))
    pairs = source[source.index("pwl(") + 4:-1].split()
    return [(round(float(time[:-1]) * 1e3, 1), level) for time, level in zip(pairs[::2], pairs[1::2])]


def test_line_sources_switch_one_segment_per_step():
    text = line_sources([14, 15, 16], start=2e-9, hold=1e-9, edge=50e-12)
    assert edges(text, "w15") == [(0.0, "0"), (1975.0, "0"), (2025.0, "{vdd}")]
    assert edges(text, "w16") == [(0.0, "0"), (2975.0, "0"), (3025.0, "{vdd}")]
    assert edges(text, "signi") == [(0.0, "{vdd}"), (2975.0, "{vdd}"), (3025.0, "0")]
    assert edges(text, "w14") == [(0.0, "{vdd}")]


def test_sign_delay_moves_only_the_sign_lines():
    text = line_sources([15, 16, 15], start=2e-9, hold=1e-9, edge=50e-12, sign_delay=[200e-12, -300e-12])
    assert edges(text, "signi")[1:] == [(2175.0, "{vdd}"), (2225.0, "0"), (2675.0, "0"), (2725.0, "{vdd}")]
    assert edges(text, "w16")[1:] == [(1975.0, "0"), (2025.0, "{vdd}"), (2975.0, "{vdd}"), (3025.0, "0")]


def test_every_line_has_a_logic_drive():
    text = line_sources([0, 1], start=1e-9, hold=1e-9, edge=50e-12)
    resistors = [entry for entry in text if entry.startswith("xr")]
    assert len(resistors) == 18
    assert all("sky130_fd_pr__res_high_po" in entry for entry in resistors)


def test_line_sources_refuse_bad_timing():
    with pytest.raises(ValueError):
        line_sources([0, 1], start=1e-9, hold=80e-12, edge=50e-12)
    with pytest.raises(ValueError):
        line_sources([0, 1], start=1e-9, hold=1e-9, edge=50e-12, sign_delay=[0.0, 0.0])
    with pytest.raises(ValueError):
        line_sources([0, 64], start=1e-9, hold=1e-9, edge=50e-12)


@pytest.mark.parametrize("deck, codes, start, hold, delays", [
    ("pi.sp", [62, 63, *range(64), 0, 63], 25.6e-9, 3e-9, 0.0),
    ("pi_decision.sp", [62, 63, *range(64)], 20.6e-9, 2e-9, 0.0),
    ("pi_boundary.sp", "walk", 10.6e-9, 1.13e-9, "walk"),
])
def test_decks_hold_the_generated_lines(deck, codes, start, hold, delays):
    if codes == "walk":
        codes = [*range(2, 64), 0, 1, 2, 3, 2, 1, 0, *range(63, 2, -1)]
        late = {(15, 16), (47, 48), (32, 31), (0, 63)}
        early = {(31, 32), (63, 0), (16, 15), (48, 47)}
        delays = [200e-12 if pair in late else -200e-12 if pair in early else 0.0
                  for pair in zip(codes, codes[1:])]
    text = (ROOT / "benches" / deck).read_text().splitlines()
    for entry in line_sources(codes, start, hold, 50e-12, delays):
        if deck == "pi_decision.sp" and entry.startswith("xr"):
            # the decision deck steps each line to its held codes through a series source
            line = entry.split()[2]
            entry = entry.replace(f"{line}_drive", f"{line}_held")
            assert f"vh{line:<6} {line}_held {line}_drive dc 0" in text
        assert entry in text
