# ------------------------------------------------------------------------------
# test_tia_ac.py    Input pole and zero of the tia_ac bench
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from tabrec.ngspice import SimulationError, figures, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tia_ac.sp"
IDEAL = ROOT / "tests" / "cases" / "tia_ideal.spice"


def control_section():
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def ideal_deck(cin, g0, gp, gmf, cf, gx, gain=6.0, circuit=None):
    values = dict(cin=cin, g0=g0, gp=gp, gmf=gmf, cf=cf, gx=gx, a=gain)
    params = "\n".join(f".param {name} = {value:.6g}" for name, value in values.items())
    circuit = IDEAL.read_text() if circuit is None else circuit
    return "\n".join(["tia_ac on an ideal loop", params, circuit, control_section(), ".end", ""])


def expected(cin, g0, gp, gmf, cf, gx, gain=6.0):
    feedback = gx * gp / gmf
    rin = 1 / (g0 + feedback)
    pole = 1 / (2 * math.pi * rin * cin)
    zero = gmf / (2 * math.pi * cf)
    return dict(rin_ohm=rin, cin_ff=cin * 1e15, feedback_ms=feedback * 1e3, gate_ms=g0 * 1e3,
                pole_ghz=pole / 1e9, zero_ghz=zero / 1e9, zero_to_pole=zero / pole,
                zt_dbohm=20 * math.log10(gain * rin))


# ------------------------------------------------------------------------------
# Known answers, zero above and below the pole
# ------------------------------------------------------------------------------

CASES = {
    "zero_above_pole": dict(cin=400e-15, g0=1.5e-3, gp=1.0e-3, gmf=0.8e-3, cf=100e-15, gx=1.2e-3),
    "zero_below_pole": dict(cin=600e-15, g0=1.0e-3, gp=1.0e-3, gmf=0.8e-3, cf=200e-15, gx=2.0e-3),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_pole_and_zero_known_answer(tmp_path, name):
    case = CASES[name]
    found = figures(run(tmp_path, ideal_deck(**case)))
    for key, value in expected(**case).items():
        assert found[key] == pytest.approx(value, rel=0.02), key


def test_pole_and_zero_change_places(tmp_path):
    above = figures(run(tmp_path / "above", ideal_deck(**CASES["zero_above_pole"])))
    below = figures(run(tmp_path / "below", ideal_deck(**CASES["zero_below_pole"])))
    assert above["zero_to_pole"] > 1 > below["zero_to_pole"]


# ------------------------------------------------------------------------------
# Missing zero node
# ------------------------------------------------------------------------------

def test_missing_zero_node_fails(tmp_path):
    circuit = IDEAL.read_text().replace("feedback", "zero_node")
    with pytest.raises(SimulationError):
        run(tmp_path, ideal_deck(**CASES["zero_above_pole"], circuit=circuit))
