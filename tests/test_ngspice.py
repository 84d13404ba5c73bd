# ------------------------------------------------------------------------------
# test_ngspice.py    Batch runs and data files
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec import ngspice
from tabrec.ngspice import SimulationError, figures, in_operating_point, read_columns, run, with_options

RC_DECK = """rc step
v1 a 0 pwl(0 0 1n 0 1.001n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 6n
meas tran vb find v(b) at=2n
echo "tau_ns = 1.0"
set wr_singlescale
set wr_vecnames
linearize v(a) v(b)
wrdata wave.txt v(a) v(b)
.endc
.end
"""


def test_rc_step_has_known_answer(tmp_path):
    text = run(tmp_path, RC_DECK)
    found = figures(text)
    assert found["vb"] == pytest.approx(1 - np.exp(-1), abs=0.01)
    columns = read_columns(tmp_path / "wave.txt", ["v(a)", "v(b)"])
    late = columns["time"] > 5.9e-9
    assert columns["v(b)"][late].min() == pytest.approx(1 - np.exp(-4.9), abs=0.01)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, "broken\nr1 a 0 nomodel_here x\n.control\nop\n.endc\n.end\n")
    assert not (tmp_path / "run.attempt1.log").exists()


def test_figures_skip_words():
    text = "x = 1.5\nnot a figure\nname = word\ntau_ns = 2e-3 s\n"
    assert figures(text) == {"x": 1.5, "tau_ns": 0.002}


def test_columns_must_match(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0 1\n1 2\n")
    with pytest.raises(SimulationError):
        read_columns(path, ["v(b)"])
    with pytest.raises(SimulationError):
        read_columns(tmp_path / "missing.txt", ["v(a)"])
    path.write_text("time v(a)\n0 1\n1 nan\n")
    with pytest.raises(SimulationError):
        read_columns(path, ["v(a)"])
    path.write_text("time v(a)\n0 1\n1 2\n")
    assert read_columns(path, ["v(a)"])["v(a)"].tolist() == [1.0, 2.0]


# ------------------------------------------------------------------------------
# Operating-point retries
# ------------------------------------------------------------------------------

# 1 mA into a load of 1 mA at 0.8 V to the 40th power. The direct attempt
# starts from 1e9 V on the 1 TOhm leak and overflows the power.
STEEP_DECK = """steep load
i1 0 b 1m
rleak b 0 1e12
bload b 0 i = 1e-3*(v(b)/0.8)**40
c1 b 0 1p
.tran 1n 10n
.control
run
meas tran vb find v(b) at=5n
.endc
.end
"""

# The power overflows only after the operating point, at 2 ns
LATE_DECK = """late overflow
v1 a 0 pwl(0 0 1n 0 2n 1e200)
bsquare c 0 v = v(a)**2
r1 c 0 1k
.tran 0.1n 3n
.control
run
.endc
.end
"""

SOLVED = """Circuit: steep load
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Error: 1.25e+09, 40 out of range for ^
    in line bload
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------
b                                          0.8
"""


def test_operating_point_failure_retried_to_known_answer(tmp_path, capsys):
    text = run(tmp_path, STEEP_DECK)
    assert figures(text)["vb"] == pytest.approx(0.8, rel=1e-4)
    first = (tmp_path / "run.attempt1.log").read_text()
    assert "out of range for ^" in first and "out of range" not in text
    assert ".option noopiter" in (tmp_path / "run.sp").read_text()
    assert ".option" not in (tmp_path / "run.attempt1.sp").read_text()
    assert "rerun with gmin and source stepping alone" in capsys.readouterr().out


def test_retry_that_fails_again_still_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "RETRIES", [("gmin stepping again", "gminsteps=20")])
    with pytest.raises(SimulationError, match="attempt 1"):
        run(tmp_path, STEEP_DECK)
    assert (tmp_path / "run.attempt1.log").exists()
    assert "rerun with gmin stepping again" in capsys.readouterr().out


def test_second_retry_after_first_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ngspice, "RETRIES", [("gmin stepping again", "gminsteps=20"),
                                             ("gmin and source stepping alone", "noopiter")])
    assert figures(run(tmp_path, STEEP_DECK))["vb"] == pytest.approx(0.8, rel=1e-4)
    assert "gminsteps=20" in (tmp_path / "run.attempt2.sp").read_text()
    assert capsys.readouterr().out.count("rerun with") == 2


def test_failure_after_operating_point_not_retried(tmp_path, capsys):
    with pytest.raises(SimulationError, match="out of range"):
        run(tmp_path, LATE_DECK)
    assert not (tmp_path / "run.attempt1.log").exists()
    assert "rerun" not in capsys.readouterr().out


def test_failure_inside_operating_point_found():
    failed = ngspice.failures(SOLVED)
    assert [index for index, _ in failed] == [2]
    assert in_operating_point(SOLVED, failed)


@pytest.mark.parametrize("text", [
    SOLVED + "Error: 6e+197, 2 out of range for ^\n",
    "Error: unknown subckt\n" + SOLVED,
    SOLVED.replace("Initial Transient Solution", "Transient op failed"),
    SOLVED.replace("Doing analysis at TEMP", "Analysis at TEMP"),
])
def test_failure_outside_operating_point_not_retried(text):
    assert not in_operating_point(text, ngspice.failures(text))


@pytest.mark.parametrize("line, failed", [("Error: unknown subckt", True), ("ERROR - no such vector", True),
                                          ("error on line 3", True), ("Fatal error in tran", True),
                                          ("fatal: out of memory", True), ("error_e90_ps_00 = -0.8", False),
                                          ("errors = 0", False), ("fatality = 2", False),
                                          ("skew_error = 1.5", False)])
def test_failure_lines_are_whole_words(line, failed):
    text = f"Circuit: decks\n{line}\nNo. of Data Rows : 20\n"
    assert [index for index, _ in ngspice.failures(text)] == ([1] if failed else [])


def test_clean_log_is_no_operating_point_failure():
    text = SOLVED.replace("Error: 1.25e+09, 40 out of range for ^", "Note: direct attempt")
    assert ngspice.failures(text) == []
    assert not in_operating_point(text, [])


def test_retry_options_go_before_end():
    lines = with_options(STEEP_DECK, "noopiter").splitlines()
    assert lines[-2:] == [".option noopiter", ".end"]
    assert lines[:-2] == STEEP_DECK.splitlines()[:-1]
    with pytest.raises(SimulationError):
        with_options("no end\nr1 a 0 1k\n", "noopiter")


def test_missing_launcher_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "LAUNCH", ["nolauncher_here", "ngspice", "-b"])
    with pytest.raises(SimulationError, match="nolauncher_here"):
        run(tmp_path, STEEP_DECK)


# ------------------------------------------------------------------------------
# CPU time of a run
# ------------------------------------------------------------------------------

BUSY_DECK = """busy rc
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 1p {stop} 0 1p
.endc
.end
"""


def test_run_reports_its_own_cpu_time(tmp_path):
    # a run 100 times longer costs far more, and the CPU of a run beside it is not counted
    short, long = {}, {}
    run(tmp_path / "short", BUSY_DECK.format(stop="2n"), usage=short)
    run(tmp_path / "long", BUSY_DECK.format(stop="200n"), usage=long)
    assert 0 < short["cpu_s"] < 0.3 < long["cpu_s"]
    assert long["cpu_s"] > 10 * short["cpu_s"]


def test_run_past_its_time_limit_stops(tmp_path):
    import subprocess
    with pytest.raises(subprocess.TimeoutExpired):
        run(tmp_path, BUSY_DECK.format(stop="20u"), timeout=1)
