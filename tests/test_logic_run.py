# ------------------------------------------------------------------------------
# test_logic_run.py    Pattern extension and case results of the logic bench
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches" / "logic"))

import run                                                       # noqa: E402
from run import periodic_pattern                                 # noqa: E402
from tabrec.prbs import prbs                                     # noqa: E402


def repeated(bits, count):
    return [bits[n % len(bits)] for n in range(count)]


def test_prbs7_prefix_extends_to_its_period():
    extended = periodic_pattern(prbs(7, 288))
    assert extended == prbs(7, 127)
    assert repeated(extended, 600) == prbs(7, 600)


def test_aggressor_prefixes_extend_to_their_periods():
    assert periodic_pattern(prbs(9, 288, seed=0x1A5)) == prbs(9, 511, seed=0x1A5)
    assert periodic_pattern(prbs(11, 288, seed=0x5C3)) == prbs(11, 2047, seed=0x5C3)


def test_longer_than_a_period_keeps_one_period():
    assert periodic_pattern(prbs(7, 400)) == prbs(7, 127)


def test_other_patterns_stay_as_given():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0] * 12
    assert periodic_pattern(pattern) == pattern


def test_garbled_prbs_is_not_extended():
    bits = prbs(7, 288)
    bits[150] ^= 1
    assert periodic_pattern(bits) == bits


def test_short_prefix_is_not_extended():
    bits = prbs(7, 10)
    assert periodic_pattern(bits) == bits


# ------------------------------------------------------------------------------
# Case results
# ------------------------------------------------------------------------------

def write_results(path, cases, passed=True):
    lines = [json.dumps({"case": case, "passed": passed, "detail": "seen"}) for case in cases]
    path.write_text("\n".join(lines) + "\n")


def test_every_case_read(tmp_path):
    write_results(tmp_path / "results.jsonl", run.CASES)
    results = run.read_results(tmp_path / "results.jsonl")
    assert set(results) == set(run.CASES)
    assert all(entry["passed"] for entry in results.values())


def test_failed_case_stays_failed(tmp_path):
    write_results(tmp_path / "results.jsonl", run.CASES)
    with open(tmp_path / "results.jsonl", "a") as results:
        results.write(json.dumps({"case": run.CASES[3], "passed": False, "detail": "miss"}) + "\n")
    assert not run.read_results(tmp_path / "results.jsonl")[run.CASES[3]]["passed"]


def test_missing_case_fails(tmp_path):
    write_results(tmp_path / "results.jsonl", run.CASES[:-1])
    with pytest.raises(run.BenchError, match=run.CASES[-1]):
        run.read_results(tmp_path / "results.jsonl")


def test_garbled_line_fails(tmp_path):
    write_results(tmp_path / "results.jsonl", run.CASES)
    with open(tmp_path / "results.jsonl", "a") as results:
        results.write('{"case": "registers", "pass\n')
    with pytest.raises(run.BenchError, match="unreadable"):
        run.read_results(tmp_path / "results.jsonl")
