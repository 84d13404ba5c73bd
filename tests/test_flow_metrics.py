# ------------------------------------------------------------------------------
# test_flow_metrics.py    Figures read from the flow's final metrics files
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

ROOT   = pathlib.Path(__file__).resolve().parent.parent
READER = ROOT / "flow" / "metrics.tcl"
CASES  = ROOT / "tests" / "cases" / "flow"


def read(case):
    return subprocess.run(["tclsh", str(READER), str(CASES / case)],
                          capture_output=True, text=True, check=False)


def figures(case):
    result = read(case)
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: value for name, value in pairs}


# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

def test_slow_corner_worse_in_setup_fast_in_hold():
    assert figures("slow_worse") == {
        "setup_slack_slow_ns": "-0.2500",
        "setup_slack_fast_ns": "1.5000",
        "setup_slack_ns":      "-0.2500",
        "hold_slack_slow_ns":  "0.3105",
        "hold_slack_fast_ns":  "0.0213",
        "hold_slack_ns":       "0.0213",
        "drc_errors":          "2",
        "antenna_violations":  "3",
        "cells":               "4012",
        "area_um2":            "38765.4",
        "utilisation":         "0.4899",
        "violations":          "5",
    }


def test_fast_corner_worse_in_setup_slow_in_hold():
    found = figures("fast_worse")
    assert found["setup_slack_ns"] == "-0.0310"
    assert found["hold_slack_ns"] == "-0.0001"
    assert found["violations"] == "0"


def test_small_negative_slack_keeps_its_sign():
    assert float(figures("fast_worse")["hold_slack_slow_ns"]) < 0


# ------------------------------------------------------------------------------
# Broken reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("missing_key",   "no key finish__timing__hold__ws__corner:fast"),
    ("missing_stage", "missing stage file"),
    ("garbled_value", "not a number"),
    ("garbled_file",  "does not parse"),
    ("nonexistent",   "missing stage file"),
])
def test_broken_report_fails(case, message):
    result = read(case)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
