# ------------------------------------------------------------------------------
# test_clocks.py    Bench clocks and the decision bench's skew figures
# ------------------------------------------------------------------------------

import pathlib
import subprocess

import numpy as np
import pytest

from tabrec.lanebits import crossings
from tabrec.ngspice import SPICEINIT, figures, read_columns, run
from tabrec.pi_code import code_lines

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


# ------------------------------------------------------------------------------
# Decision bench on ideal cells
# ------------------------------------------------------------------------------

# pi_decision's own text behind ideal cells. An offset on one leg of an ideal
# interpolator output moves that pair's rising edges apart: the bench's 8 mV/ps
# differential slope turns 8 mV into 1 ps, true output early and complement late.
# The Q offset acts only on codes whose line w8 is high, so the worst code differs
# from the rest. Ideal buffers stay linear over the whole 100 ps clock ramp, where
# the solver's time points interpolate crossings exactly, and a 20 GHz tick keeps
# its steps short around the samplers' decisions. Each ideal sampler tracks its
# input while its clock is low and passes the held value on while it is high.
IDEAL_CELLS = """
.subckt sky130_fd_pr__res_high_po p n body w=1 l=1
r1 p n {330 * l / w}
.ends
.subckt bias iref ib_dcoc ib_la1 ib_la2 ib_la3 ib_pi vdd vss
r1 iref vss 10k
r2 ib_pi vss 10k
.ends
.subckt pi ckip ckin ckqp ckqn signi signq
+ w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16
+ oip oin oqp oqn ib vdd vss
{pi_outputs}
.ends
.subckt cml2cmos inp inn out outb vdd vss
bout  out  vss v = {vdd} / 2 * (1 + (v(inp) - v(inn)) / 0.8)
boutb outb vss v = {vdd} / 2 * (1 - (v(inp) - v(inn)) / 0.8)
.ends
.subckt strongarm inp inn clk q qb trim0 trim1 trim2 trim3 trim4 trim5 vdd vss
gtrack vss track cur='(v(inp) - v(inn) - v(track)) / (1 + exp((v(clk) - {vdd} / 2) / 1m))'
ctrack track vss 1p
ghold vss held cur='(v(track) - v(held)) / (1 + exp(({vdd} / 2 - v(clk)) / 1m))'
chold held vss 1p
bq  q  vss v = {vdd} / (1 + exp(-v(held) / 1m))
bqb qb vss v = {vdd} / (1 + exp(v(held) / 1m))
.ends
.subckt dff d clk q vdd vss
cclk clk vss 2f
rq q vss 1meg
.ends
vtick tick 0 sin(0 1 20G)
ctick tick 0 1p
"""

OFFSET_OUTPUTS = """boip oip vss v = v(ckip) + {offset_i}
boin oin vss v = v(ckin)
boqp oqp vss v = v(ckqp) + (v(w8) > {{vdd}} / 2 ? {offset_q} : 0)
boqn oqn vss v = v(ckqn)"""


def decision_figures(folder, pi_outputs):
    body = (ROOT / "benches/pi_decision.sp").read_text().split("\n", 1)[1]
    deck = "\n".join(["pi_decision on ideal cells", ".param vdd=1.8",
                      IDEAL_CELLS.replace("{pi_outputs}", pi_outputs), body])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:]
    return figures(result.stdout)


def with_offsets(folder, offset_i, offset_q):
    return decision_figures(folder, OFFSET_OUTPUTS.format(offset_i=offset_i, offset_q=offset_q))


def expected_errors(shift_i, shift_q):
    """E90, D180 and E270 clock errors when I' rises shift_i ps early and its
    complement shift_i late, Q' likewise by shift_q."""
    return shift_i - shift_q, 2 * shift_i, shift_i + shift_q


def sampler_offsets(found):
    """Each stream's decision lag behind its clock from the samplers' bisection,
    which the errors carry beside the clock edges."""
    return np.array([found[f"error_{name}_ps_00"] for name in ("e90", "d180", "e270")])


@pytest.mark.parametrize("shift_i, shift_q", [(8, 20), (20, 8)])
def test_held_code_skew_and_duty(tmp_path, shift_i, shift_q):
    found = with_offsets(tmp_path, 8e-3 * shift_i, 8e-3 * shift_q)
    assert found["missing"] == 0 and found["unbracketed"] == 0
    names = {f"{kind}_ps_{code:02d}" for kind in ("decision", "error_e90", "error_d180", "error_e270")
             for code in range(64)}
    assert names <= set(found)

    # code 0 has w8 low, so its errors hold the I offset and the samplers' lags
    assert sampler_offsets(found) == pytest.approx(expected_errors(shift_i, 0), abs=4)

    # skew |shift_i - shift_q| where w8 is high, shift_i elsewhere
    w8_worse = abs(shift_i - shift_q) > shift_i
    held = int(found["held_code_skew"])
    assert bool(code_lines(held)[2][7]) == w8_worse
    assert found["skew_ps"] == pytest.approx(max(abs(shift_i - shift_q), shift_i), abs=4)
    assert found["dcd_ps"] == pytest.approx(2 * max(shift_i, shift_q), abs=4)
    assert found["held_drift_ps"] < 0.5


def test_swapped_pair_shows(tmp_path):
    outputs = """boip oip vss v = v(ckip)
boin oin vss v = v(ckin)
boqp oqp vss v = v(ckqn)
boqn oqn vss v = v(ckqp)"""
    found = decision_figures(tmp_path, outputs)
    assert found["missing"] == 0
    assert found["skew_ps"] > 400
    assert found["dcd_ps"] > 400


def test_missing_clock_fails(tmp_path):
    outputs = """boip oip vss v = v(ckip)
boin oin vss v = v(ckin)
boqp oqp vss v = {vdd} - 0.05
boqn oqn vss v = {vdd} - 0.45"""
    found = decision_figures(tmp_path, outputs)
    assert found["missing"] > 0
    for name in ("skew_ps", "dcd_ps", "trim_shift_ps", "inl_deg"):
        assert found[name] == 1e3
