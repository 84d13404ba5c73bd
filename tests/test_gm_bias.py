# ------------------------------------------------------------------------------
# test_gm_bias.py    Known answers of the gm_bias bench on stand-ins
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from tabrec.ngspice import SimulationError, figures, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "gm_bias.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Linear stand-ins for the kit's devices: 1 mS a unit, 1 kOhm a load
DEVICES = """
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
gunit d s g s 1m
rout  d s 1meg
.ends
.subckt sky130_fd_pr__res_high_po_1p41 a b body w=1 l=1
rload a b 1k
.ends
"""

# A bias whose copies follow a node that the supply charges through 1 GOhm and
# 1 F: the operating point finds it on, a start from zero finds it off.
DEAD = """
.subckt gm_bias ib izero vdd vss
rset   vdd on 1g
con    on  vss 1
bib    vdd ib    i = 50u * v(on) / 1.8
bizero vdd izero i = 60u * v(on) / 1.8
.ends
"""

LIVE = """
.subckt gm_bias ib izero vdd vss
bib    vdd ib    i = 50u * v(vdd) / 1.8
bizero vdd izero i = 60u * v(vdd) / 1.8
.ends
"""


def bench_run(tmp_path, bias):
    lines = BENCH.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = "\n".join(["gm_bias on stand-ins", ".param vdd = 1.8", DEVICES, bias] + body + [".end", ""])
    return figures(run(tmp_path, deck))


def test_live_bias_starts_and_reads_gm_times_r(tmp_path):
    found = bench_run(tmp_path, LIVE)
    assert found["current_ua"] == pytest.approx(60.0, rel=1e-3)
    assert found["ib_ua"] == pytest.approx(50.0, rel=1e-3)
    assert found["load_ohm"] == pytest.approx(1000.0, rel=1e-3)
    # twelve 1 mS units, half of them a side, times 1 kOhm
    assert found["gm_r"] == pytest.approx(6.0, rel=1e-3)
    assert found["start_ok"] == 1


def test_bias_that_stays_off_fails_its_start(tmp_path):
    found = bench_run(tmp_path, DEAD)
    assert found["current_ua"] == pytest.approx(60.0, rel=1e-3)
    assert found["ramp_error"] > 0.9
    assert found["start_ok"] == 0


def test_missing_bias_cell_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench_run(tmp_path, "")
