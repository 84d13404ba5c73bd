# ------------------------------------------------------------------------------
# test_lane_mismatch.py    Decisions, errors and deck of the mismatch lane
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("lane_mismatch", ROOT / "benches/lane_mismatch.py")
lane_mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane_mismatch)
lane = lane_mismatch.lane

UI, HOLD, VDD = lane.UI, lane.HOLD, 1.8
STEP  = 5e-12
DELAY = 300e-12     # photocurrent to slicer input


# ------------------------------------------------------------------------------
# Synthetic lane
# ------------------------------------------------------------------------------

def square(times, rising, period, ramp=20e-12):
    """0 to VDD, rising at `rising` + k period, high half the period."""
    phase = (times - rising) % period
    level = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - 0.5 * period) / ramp, 0, 1)
    return VDD * (level - falling)


def held(times, instants, bits, settle=150e-12):
    """A latch output that takes each bit `settle` after its instant."""
    output = np.zeros_like(times)
    for instant, bit in zip(instants, bits):
        output[times >= instant + settle] = VDD * bit
    return output


def synthetic(sent, flipped=(), swing=0.2, railed_at=None):
    """Columns of a lane run that decides `sent` mid-bit, DELAY after each
    bit starts, with the decisions of the bit indices in `flipped` inverted."""
    times = np.arange(0, HOLD + len(sent) * UI + 1e-9, STEP)
    index = np.floor((times - HOLD - DELAY) / UI).astype(int)
    inside = (index >= 0) & (index < len(sent))
    slicer = np.where(inside, np.where(np.array(sent)[np.clip(index, 0, len(sent) - 1)] == 1, swing, -swing), 0.0)

    first = HOLD + DELAY + 0.5 * UI
    instants = first + UI * np.arange(len(sent))
    decided = [bit ^ (n in flipped) for n, bit in enumerate(sent)]
    columns = {"time": times,
               "v(xfront.slp)": 1.7 + slicer / 2, "v(xfront.sln)": 1.7 - slicer / 2,
               "v(ck0)": square(times, first, 2 * UI), "v(ck180)": square(times, first + UI, 2 * UI),
               "v(sd0)": held(times, instants[0::2], decided[0::2]),
               "v(sd180)": held(times, instants[1::2], decided[1::2]),
               "v(railed)": np.zeros_like(times)}
    if railed_at is not None:
        columns["v(railed)"][(times > railed_at) & (times < railed_at + 1e-9)] = VDD
    return columns


def sent_bits():
    victim, _ = lane.patterns(lane_mismatch.SENT)
    return victim


# ------------------------------------------------------------------------------
# Errors
# ------------------------------------------------------------------------------

def test_clean_run_has_no_error():
    sent = sent_bits()
    found = lane_mismatch.judge(synthetic(sent), sent, VDD)
    assert found["errors"] == 0 and found["undecided"] == 0 and found["missing"] == 0
    assert found["bits"] == lane_mismatch.COMPARED
    # decided mid-bit, read a bit later, and the clock crosses vdd/2 half its ramp late
    assert found["latency_ui"] == pytest.approx((DELAY + 1.5 * UI + 10e-12) / UI, abs=0.002)
    assert found["eye_mv"] == pytest.approx(400, abs=1)
    assert found["railed"] == 0


def test_each_flipped_decision_counts_once():
    sent = sent_bits()
    start = lane_mismatch.PREAMBLE
    for flipped in ((start + 3,), (start + 3, start + 4), (start + 10, start + 11, start + 40)):
        found = lane_mismatch.judge(synthetic(sent, flipped), sent, VDD)
        assert found["errors"] == len(flipped)


def test_stuck_sampler_fails():
    sent = sent_bits()
    columns = synthetic(sent)
    columns["v(sd180)"][:] = 0.0
    assert lane_mismatch.judge(columns, sent, VDD)["errors"] > 10


def test_inverted_slicer_fails():
    sent = sent_bits()
    columns = synthetic(sent)
    for name in ("v(sd0)", "v(sd180)"):
        columns[name] = VDD - columns[name]
    assert lane_mismatch.judge(columns, sent, VDD)["errors"] > 20


def test_undecided_read_is_an_error():
    sent = sent_bits()
    columns = synthetic(sent)
    read = HOLD + DELAY + 0.5 * UI + (lane_mismatch.PREAMBLE + 5) * UI + UI
    stream = "v(sd0)" if (lane_mismatch.PREAMBLE + 5) % 2 == 0 else "v(sd180)"
    columns[stream][np.abs(columns["time"] - read) < 100e-12] = 0.5 * VDD
    found = lane_mismatch.judge(columns, sent, VDD)
    assert found["undecided"] == 1 and found["errors"] == 1


def test_railed_flag_inside_the_window_only():
    sent = sent_bits()
    start = HOLD + lane_mismatch.PREAMBLE * UI
    assert lane_mismatch.judge(synthetic(sent, railed_at=start + 10e-9), sent, VDD)["railed"] == 1
    assert lane_mismatch.judge(synthetic(sent, railed_at=start - 3e-9), sent, VDD)["railed"] == 0


def test_eye_follows_the_swing():
    sent = sent_bits()
    assert lane_mismatch.judge(synthetic(sent, swing=0.05), sent, VDD)["eye_mv"] == pytest.approx(100, abs=1)


def test_alignment_finds_the_shift_either_way():
    sent = sent_bits()
    assert lane_mismatch.count_errors(sent[7:47], sent) == (0, 7)
    received = sent[12:52]
    received[3] ^= 1
    assert lane_mismatch.count_errors(received, sent) == (1, 12)
    with pytest.raises(ValueError):
        lane_mismatch.count_errors([0, 1, 2], sent)


# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

def test_reads_stop_where_the_streams_stop_alternating():
    first = (np.array([1.0, 3.0, 5.0, 7.0]), np.array([0.0, 1.8, 0.0, 1.8]))
    second = (np.array([2.0, 4.0, 6.0, 8.0]), np.array([1.8, 1.8, 0.0, 0.0]))
    edges, levels = lane_mismatch.alternating(first, second, 6)
    assert list(edges) == [1, 2, 3, 4, 5, 6] and list(levels) == [0, 1.8, 1.8, 1.8, 0, 0]
    edges, _ = lane_mismatch.alternating(second, first, 8)
    assert list(edges) == [1, 2, 3, 4, 5, 6, 7, 8]
    gap = (np.array([2.0, 6.0, 8.0]), np.array([1.8, 0.0, 0.0]))
    edges, _ = lane_mismatch.alternating(first, gap, 8)
    assert list(edges) == [1, 2, 3]
    edges, _ = lane_mismatch.alternating((np.array([]), np.array([])), (np.array([]), np.array([])), 8)
    assert edges.size == 0
    with pytest.raises(ValueError):
        lane_mismatch.alternating(first, (np.array([2.0]), np.array([0.0, 1.0])), 8)


def test_missing_clock_edge_counts_the_rest_as_errors():
    sent = sent_bits()
    columns = synthetic(sent)
    read = HOLD + DELAY + 0.5 * UI + (lane_mismatch.PREAMBLE + 20) * UI
    columns["v(ck0)"][(columns["time"] > read - 0.3 * UI) & (columns["time"] < read + 1.2 * UI)] = 0.0
    found = lane_mismatch.judge(columns, sent, VDD)
    assert 18 <= lane_mismatch.COMPARED - found["missing"] <= 22
    assert found["errors"] == found["missing"] and found["bits"] == lane_mismatch.COMPARED


def test_stopped_clock_misses_every_decision():
    sent = sent_bits()
    columns = synthetic(sent)
    for phase in ("v(ck0)", "v(ck180)"):
        columns[phase][columns["time"] > 6e-9] = VDD
    found = lane_mismatch.judge(columns, sent, VDD)
    assert found["errors"] == found["missing"] == lane_mismatch.COMPARED
    assert "latency_ui" not in found

    # D180 alone goes on deciding, and its first read is the one kept
    columns = synthetic(sent)
    columns["v(ck180)"][columns["time"] > 6e-9] = VDD
    found = lane_mismatch.judge(columns, sent, VDD)
    assert found["missing"] == lane_mismatch.COMPARED - 1 and found["errors"] == found["missing"]


def test_short_run_fails():
    sent = sent_bits()
    columns = synthetic(sent)
    keep = columns["time"] < HOLD + (lane_mismatch.PREAMBLE + 40) * UI
    with pytest.raises(ValueError):
        lane_mismatch.judge({name: values[keep] for name, values in columns.items()}, sent, VDD)


def test_decision_levels():
    assert lane_mismatch.decisions([0.1, 1.7, 0.9, 0.35, 1.45], VDD) == [0, 1, None, 0, 1]
    for levels, vdd in (([0.1, np.nan], VDD), ([0.1], 0.0)):
        with pytest.raises(ValueError):
            lane_mismatch.decisions(levels, vdd)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(code, clock_bias):
    victim, aggressors = lane.patterns(lane_mismatch.SENT)
    bias = {"ngate": 0.84, "pgate": 0.48, "rsource": 0.10, "start": 0.005}
    return lane_mismatch.mismatch_deck("h.spice", "n.spice", victim, aggressors, code,
                                       lane_mismatch.TRIMS, clock_bias, bias)


def test_deck_holds_the_front_and_clock_path_without_demultiplexers():
    lines = deck(59, (0.8125, 0.9375)).splitlines()
    names = [line.split()[0] for line in lines if line[:1] in "xc"]
    assert {"xfront", "xpi", "xcki", "xckq", "xagg1", "xagg3", "xnet"} <= set(names)
    assert not any(name.startswith(("xlane", "xdd", "xde", "xdiv")) for name in names)
    assert ".ic v(xcki.bias)=0.8125 v(xckq.bias)=0.9375" in lines
    for phase in lane_mismatch.PHASES:
        assert f"cpins_{phase} {phase} 0 25f" in lines


def test_deck_code_lines_follow_the_code():
    for code in (2, 59):
        signi, signq, segments = lane.code_lines(code)
        lines = deck(code, (0.88, 0.88)).splitlines()
        levels = dict(line.split()[0:4:3] for line in lines if line.startswith(("vsign", "vw")))
        assert levels["vsigni"] == ("{vdd}" if signi else "0")
        assert levels["vsignq"] == ("{vdd}" if signq else "0")
        assert [levels[f"vw{k}"] == "{vdd}" for k in range(1, 17)] == [bool(s) for s in segments]


def test_every_corner_of_the_rows_has_a_nominal_code():
    configuration = tomllib.loads((ROOT / "signoff/mismatch.toml").read_text())
    corners = {name for row in configuration["spec"] if row["figure"].startswith("lane_mismatch.")
               for name in row["corners"]}
    assert corners == set(lane_mismatch.NOMINAL) == {corner["name"] for corner in configuration["corner"]}
    for code, (bias_i, bias_q) in lane_mismatch.NOMINAL.values():
        lane.code_lines(code)
        assert 0.5 < bias_i < 1.3 and 0.5 < bias_q < 1.3


def test_the_window_fits_the_run():
    last_read = HOLD + (lane_mismatch.PREAMBLE + lane_mismatch.COMPARED + 2) * UI
    assert last_read < HOLD + lane_mismatch.SENT * UI
    assert 60 <= lane_mismatch.COMPARED <= 100
