# ------------------------------------------------------------------------------
# test_edge_votes.py    Detector words and the RTL's votes of a lane segment
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from tabrec.lanebits import votes
from tabrec.prbs import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("edge_votes", ROOT / "benches/edge_votes.py")
edge_votes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edge_votes)



def streams(kind, count=64):
    """Data and edge samples: an edge equal to the bit before it is early."""
    data = prbs(7, count + 1)
    if kind == "early":
        edge = data[:count]
    elif kind == "late":
        edge = data[1:count + 1]
    else:
        edge = [data[n] if n % 2 else data[n + 1] for n in range(count)]
    return data[:count], edge


def test_words_pack_oldest_bit_first():
    data = [1] + [0] * 15 + [0] * 15 + [1]
    edge = [0] * 15 + [1] + [1] + [0] * 15
    words = edge_votes.detector_words(data, edge)
    assert words == [0x0001_8000, 0x8000_0001]


def test_words_need_two_whole_words():
    with pytest.raises(ValueError):
        edge_votes.detector_words([0] * 31, [0] * 31)
    with pytest.raises(ValueError):
        edge_votes.detector_words([0] * 32, [0] * 31)


def expected(data, edge, words):
    used = 16 * words
    return votes(data[15:used], edge[15:used - 1])


@pytest.mark.parametrize("kind", ["early", "late", "mixed"])
def test_rtl_votes_match_the_convention(tmp_path, kind):
    data, edge = streams(kind)
    words = edge_votes.detector_words(data, edge)
    early, late = edge_votes.rtl_votes(tmp_path, words)
    assert (early, late) == expected(data, edge, len(words))
    if kind == "early":
        assert early > 10 and late == 0
    if kind == "late":
        assert late > 10 and early == 0


def test_rtl_votes_of_missing_words_fail(tmp_path):
    data, edge = streams("early")
    words = edge_votes.detector_words(data, edge)
    with pytest.raises(ValueError):
        edge_votes.rtl_votes(tmp_path, words[:1])
    (tmp_path / "short").mkdir()
    original = edge_votes.BENCH
    edge_votes.BENCH = tmp_path / "missing.sv"
    try:
        with pytest.raises(ValueError):
            edge_votes.rtl_votes(tmp_path / "short", words)
    finally:
        edge_votes.BENCH = original


def test_toward_lock_in_both_orders():
    assert edge_votes.toward_lock((20, 0), (0, 20)) == 1
    assert edge_votes.toward_lock((0, 20), (20, 0)) == 0
    assert edge_votes.toward_lock((20, 0), (20, 0)) == 0
    assert edge_votes.toward_lock((0, 20), (0, 20)) == 0
    assert edge_votes.toward_lock((12, 9), (3, 14)) == 1
    assert edge_votes.toward_lock((10, 10), (0, 20)) == 0


def test_too_few_votes_is_no_answer():
    assert edge_votes.toward_lock((5, 0), (0, 20)) == 0
    assert edge_votes.toward_lock((20, 0), (0, 7)) == 0
