# ------------------------------------------------------------------------------
# test_lane.py    Deck settings, trims, windows and training of the lane bench
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import types

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

UI = lane.UI


# ------------------------------------------------------------------------------
# Trims
# ------------------------------------------------------------------------------

def test_trim_bits_twos_complement():
    assert lane.trim_bits(0) == [0, 0, 0, 0, 0, 0]
    assert lane.trim_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert lane.trim_bits(5) == [1, 0, 1, 0, 0, 0]
    assert lane.trim_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert lane.trim_bits(31) == [1, 1, 1, 1, 1, 0]
    assert lane.trim_bits(-6) == [0, 1, 0, 1, 1, 1]


def test_trim_out_of_range_fails():
    for trim in (32, -33, 1.0, True, None):
        with pytest.raises(ValueError):
            lane.trim_bits(trim)


def test_trim_lines_per_sampler():
    text = lane.static_controls([1, -1, 0, -32])
    lines = dict(line.split()[0:4:3] for line in text.splitlines() if line.startswith("vtrim"))
    assert lines["vtrim_d0_0"] == "{vdd}" and lines["vtrim_d0_1"] == "0"
    assert all(lines[f"vtrim_e90_{bit}"] == "{vdd}" for bit in range(6))
    assert all(lines[f"vtrim_d180_{bit}"] == "0" for bit in range(6))
    assert lines["vtrim_e270_5"] == "{vdd}" and lines["vtrim_e270_4"] == "0"
    with pytest.raises(ValueError):
        lane.static_controls([0, 0, 0])


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_run_holds_every_word_from_any_clock_phase():
    start = lane.HOLD + lane.PREAMBLE * UI
    end = lane.HOLD + lane.SENT * UI
    for phase in np.linspace(0, 4e-9, 41, endpoint=False):
        edges = start + phase + 4e-9 * np.arange(100)
        assert np.count_nonzero(edges <= end) >= lane.WORDS
    assert 8 * lane.WORDS >= 254


def test_eye_bits_lie_inside_the_run():
    last = lane.HOLD + (lane.PREAMBLE + lane.EYE_BITS - 1) * UI + 3 * UI + lane.WINDOW * UI
    assert last <= lane.HOLD + lane.SENT * UI


def words_wave(count, phase, vdd=1.8):
    """clk250 rising at phase + 4 ns steps and line d0 high in odd words."""
    times = np.arange(0, 4e-9 * count + 8e-9, 5e-12)
    clock = np.where(((times - phase) % 4e-9) < 2e-9, vdd, 0.0)
    word = np.floor((times - phase - 1e-9) / 4e-9).astype(int)
    columns = {"time": times, "v(clk250)": clock}
    for name in lane.DATA + lane.EDGE:
        columns[f"v({name})"] = np.zeros_like(times)
    columns["v(d0)"] = np.where(word % 2 == 1, vdd, 0.0)
    return columns


def test_received_keeps_the_first_words():
    columns = words_wave(12, 0.5e-9)
    edges, data, edge = lane.received(columns, 1.8, 2e-9, 5)
    assert edges.size == 5 and len(data) == 40 and len(edge) == 40
    assert edges[0] == pytest.approx(4.5e-9, abs=1e-11)
    assert data[0::8] == [0, 1, 0, 1, 0]


def test_received_with_too_few_words_fails():
    columns = words_wave(4, 0.5e-9)
    with pytest.raises(ValueError):
        lane.received(columns, 1.8, 2e-9, 32)


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def test_eye_error_both_orders():
    assert lane.eye_error(0.30, 0.25) == pytest.approx(20.0)
    assert lane.eye_error(0.20, 0.25) == pytest.approx(20.0)
    assert lane.eye_error(0.25, 0.30) == pytest.approx(100 * 0.05 / 0.30)


def test_eye_error_of_a_closed_eye_fails():
    for transistor in (0.0, -0.05, float("nan")):
        with pytest.raises(ValueError):
            lane.eye_error(0.2, transistor)


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

class Refused(Exception):
    pass


def logic(answer):
    def train_lane(parameters, workdir, victim_bits, aggressor_bits, clock_start, aggressor_delay):
        if isinstance(answer, Exception):
            raise answer
        assert clock_start == pytest.approx(-4e-9)
        assert aggressor_delay == lane.AGGRESSOR_DELAY
        assert len(aggressor_bits) == 2 and len(aggressor_bits[0]) == len(victim_bits)
        return answer
    return types.SimpleNamespace(train_lane=train_lane, BenchError=Refused)


def test_training_answer_taken(monkeypatch):
    found = {"code": 33, "trims": [-1, 0, 2, -3], "locked": True, "words": 2769}
    monkeypatch.setattr(lane, "training", lambda: logic(found))
    victim, aggressors = lane.patterns(40)
    assert lane.train(None, "unused", victim, aggressors) == (33, [-1, 0, 2, -3], 2769)


def test_training_without_lock_or_with_bad_values_fails(monkeypatch):
    victim, aggressors = lane.patterns(40)
    for answer in ({"code": 33, "trims": [0] * 4, "locked": False, "words": -1},
                   {"code": 64, "trims": [0] * 4, "locked": True, "words": 10},
                   {"code": 3, "trims": [0, 0, 40, 0], "locked": True, "words": 10},
                   Refused("no answer")):
        monkeypatch.setattr(lane, "training", lambda answer=answer: logic(answer))
        with pytest.raises(ValueError):
            lane.train(None, "unused", victim, aggressors)


def test_deck_patterns_are_apart():
    victim, (one, three) = lane.patterns(300)
    assert victim[127:254] == victim[:127]
    for first, second in ((victim, one), (victim, three), (one, three)):
        same = sum(a == b for a, b in zip(first, second)) / len(first)
        assert 0.35 < same < 0.65


# ------------------------------------------------------------------------------
# Photocurrent sources
# ------------------------------------------------------------------------------

def test_current_source_keeps_every_corner():
    corners = [(0.0, 20e-6), (4.96e-9, 20e-6), (5.04e-9, 40e-6), (7.0e-9, 40e-6), (7.08e-9, 0.0)]
    text = lane.current_source(corners, "iph_j2", "0", "j2", per_line=2)
    lines = text.splitlines()
    assert lines[0] == "biph_j2 0 j2 i = pwl(time,"
    assert lines[-1].endswith(")") and all(line.endswith(",") for line in lines[1:-1])
    numbers = [float(word) for line in lines[1:] for word in line[2:].rstrip(",)").split(",")]
    assert numbers == [value for corner in corners for value in corner]


def test_current_source_needs_two_corners():
    with pytest.raises(ValueError):
        lane.current_source([(0.0, 1e-6)], "iph_j2", "0", "j2")


def first_edge(text, node):
    """Time of the first corner that leaves the mean in a deck's source."""
    lines = text[text.index(f"biph_{node} 0 {node} i = pwl(time,"):].split(")")[0].splitlines()
    numbers = [float(word) for line in lines[1:] for word in line[2:].rstrip(",").split(",")]
    corners = list(zip(numbers[0::2], numbers[1::2]))
    return next(time for time, value in corners[1:] if value != 0.5 * (lane.LOW + lane.HIGH))


def test_aggressors_start_their_delay_after_the_victim():
    # all three patterns open on a one, so each first corner off the mean ends a rising edge
    victim, aggressors = [1, 0, 1, 1], ([1, 1, 0, 0], [1, 0, 0, 1])
    text = lane.sources(victim, aggressors)
    rising = lane.HOLD + 0.5 * lane.RAMP
    assert first_edge(text, "j2") == pytest.approx(rising, abs=1e-15)
    for node in ("j1", "j3"):
        assert first_edge(text, node) == pytest.approx(rising + lane.AGGRESSOR_DELAY, abs=1e-15)
    assert 0 < lane.AGGRESSOR_DELAY < UI


# ------------------------------------------------------------------------------
# D0 aperture from the decision bench
# ------------------------------------------------------------------------------

DECISION_LOG = """decision_ps_00 = 477.5
sampler d0 trim 0  rising 22.0 ps  falling 18.0 ps
sampler e90 trim 0  rising 40.0 ps  falling 40.0 ps
sampler d0 trim -32  rising 30.0 ps  falling 26.0 ps
sampler d0 trim -1  rising 25.0 ps  falling 24.0 ps
sampler d0 trim +31  rising 11.0 ps  falling 13.0 ps
"""


def test_aperture_at_the_nearest_trim():
    assert lane.aperture(DECISION_LOG, 0) == pytest.approx(20e-12)
    assert lane.aperture(DECISION_LOG, -1) == pytest.approx(24.5e-12)
    assert lane.aperture(DECISION_LOG, -20) == pytest.approx(28e-12)
    assert lane.aperture(DECISION_LOG, 12) == pytest.approx(20e-12)
    assert lane.aperture(DECISION_LOG, 20) == pytest.approx(12e-12)
    assert lane.aperture(DECISION_LOG, -3) == pytest.approx(24.5e-12)


def test_aperture_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        lane.aperture("decision_ps_00 = 477.5\nsampler e90 trim 0  rising 1 ps  falling 1 ps\n", 0)
    with pytest.raises(ValueError):
        lane.aperture("sampler d0 trim 0  rising nan ps  falling 18.0 ps\n", 0)
    with pytest.raises(ValueError):
        lane.aperture("sampler d0 trim 0  rising 2x ps  falling 18.0 ps\n", 0)
    with pytest.raises(ValueError):
        lane.read_log(tmp_path / "run.log")


# ------------------------------------------------------------------------------
# Settled clock loops
# ------------------------------------------------------------------------------

def test_deck_starts_each_clock_loop_at_its_own_bias():
    victim, aggressors = lane.patterns(lane.SENT)
    bias = {"ngate": 0.84, "pgate": 0.48, "rsource": 0.10, "start": 0.005}
    deck = lane.lane_deck("h.spice", "n.spice", victim, aggressors, 12, [0, 0, 0, 0], (0.8125, 0.9375),
                          bias)
    found = [line for line in deck.splitlines() if line.startswith(".ic") and "bias" in line]
    assert found == [".ic v(xlane.xcki.bias)=0.8125 v(xlane.xckq.bias)=0.9375"]

