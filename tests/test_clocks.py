# ------------------------------------------------------------------------------
# test_clocks.py    Bench clock fixture: phases, edges and levels
# ------------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from tabrec.lanebits import crossings
from tabrec.ngspice import read_columns, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
NAMES = ["v(ckip)", "v(ckin)", "v(ckqp)", "v(ckqn)"]

DECK = f"""bench clocks
.include {ROOT / 'benches/fixtures/clocks.spice'}
vdd vdd 0 1.8
xclocks ckip ckin ckqp ckqn vdd bench_clocks
.control
tran 1p 6n 0 1p
set wr_singlescale
set wr_vecnames
wrdata wave.txt {' '.join(NAMES)}
.endc
.end
"""


@pytest.fixture(scope="module")
def clocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clocks")
    run(folder, DECK)
    return read_columns(folder / "wave.txt", NAMES)


def test_quadrature_zero_crossings(clocks):
    times = clocks["time"]
    inphase = clocks["v(ckip)"] - clocks["v(ckin)"]
    quadrature = clocks["v(ckqp)"] - clocks["v(ckqn)"]

    def inside(found):
        return found[(found > 1.1e-9) & (found < 5.9e-9)]
    assert inside(crossings(times, inphase, 0.0)) == pytest.approx([2e-9, 3e-9, 4e-9, 5e-9], abs=0.5e-12)
    assert inside(crossings(times, quadrature, 0.0)) == pytest.approx([2.25e-9, 3.25e-9, 4.25e-9, 5.25e-9], abs=0.5e-12)
    assert inside(crossings(times, inphase, 0.0, rising=False)) == pytest.approx([1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 5.5e-9],
                                                                                abs=0.5e-12)
    # the first edges leave the mean at 1 ns and 1.25 ns
    assert inphase[times < 1e-9] == pytest.approx(0.0, abs=1e-9)
    assert np.interp(1.025e-9, times, inphase) == pytest.approx(0.2, abs=1e-3)
    assert np.interp(1.275e-9, times, quadrature) == pytest.approx(0.2, abs=1e-3)


def test_edges_and_levels(clocks):
    times = clocks["time"]
    leg = clocks["v(ckip)"]
    late = times > 2e-9
    assert leg[times < 0.9e-9] == pytest.approx(1.55, abs=1e-6)
    assert leg[late].max() == pytest.approx(1.75, abs=1e-6)
    assert leg[late].min() == pytest.approx(1.35, abs=1e-6)
    edge = (times > 2.9e-9) & (times < 3.1e-9)
    low = crossings(times[edge], leg[edge], 1.35 + 0.2 * 0.4)
    high = crossings(times[edge], leg[edge], 1.35 + 0.8 * 0.4)
    assert high[0] - low[0] == pytest.approx(60e-12, abs=1e-12)
