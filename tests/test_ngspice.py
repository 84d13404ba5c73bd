# ------------------------------------------------------------------------------
# test_ngspice.py    Batch runs and data files
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from tabrec.ngspice import SimulationError, figures, read_columns, run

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
