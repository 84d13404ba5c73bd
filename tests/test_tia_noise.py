# ------------------------------------------------------------------------------
# test_tia_noise.py    Known answers of the tia_noise bench on a resistor
# ------------------------------------------------------------------------------

import math
import pathlib

import pytest

from tabrec.ngspice import SimulationError, figures, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tia_noise.sp"

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15


def bench_body():
    """The bench's control section, all that follows its includes."""
    lines = BENCH.read_text().splitlines()
    first = max(number for number, line in enumerate(lines) if line.startswith(".include")) + 1
    return "\n".join(lines[first:lines.index(".end")])


# The photocurrent flows into a resistor with a capacitor across it, and the
# outputs follow +-gain/2 of the input, so the resistor is the only noise
def resistor_deck(resistance, capacitance, gain, sweep=None):
    body = bench_body()
    if sweep is not None:
        body = body.replace("dec 50 1e6 2e9", sweep)
    circuit = f"""
i2  0   in  dc 0  ac 1
xfront2  in  front
.subckt front in
rin   in    0  {resistance:.6g}
cin   in    0  {capacitance:.6g}
epos  tiap  0  in  0  {gain / 2:.6g}
eneg  tian  0  in  0  {-gain / 2:.6g}
.ends front
"""
    return "\n".join(["tia_noise on a resistor", circuit, body, ".end", ""])


def resistor_answer(resistance, capacitance):
    """Integrated output noise over the transimpedance at 10 MHz, in uA."""
    pole = 1 / (2 * math.pi * resistance * capacitance)
    band = pole * (math.atan(2e9 / pole) - math.atan(1e6 / pole))
    output = math.sqrt(4 * BOLTZMANN * KELVIN * resistance * band)
    level = resistance / math.sqrt(1 + (10e6 / pole) ** 2)
    return 1e6 * output / level


CASES = {
    "flat_1k":  (1e3, 1e-18),
    "pole_2k":  (2e3, 400e-15),
}


@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answers(tmp_path, name):
    resistance, capacitance = CASES[name]
    found = figures(run(tmp_path, resistor_deck(resistance, capacitance, 8.0)))
    assert found["irn_ua"] == pytest.approx(resistor_answer(resistance, capacitance), rel=0.01)


def test_gain_drops_out(tmp_path):
    low  = figures(run(tmp_path / "low", resistor_deck(1e3, 1e-18, 2.0)))
    high = figures(run(tmp_path / "high", resistor_deck(1e3, 1e-18, 20.0)))
    assert low["irn_ua"] == pytest.approx(high["irn_ua"], rel=0.01)


def test_sweep_without_10_mhz_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, resistor_deck(1e3, 1e-18, 8.0, sweep="dec 7 2e7 2e9"))
    assert "irn_ua" not in figures((tmp_path / "run.log").read_text())
