# ------------------------------------------------------------------------------
# test_tia_ac.py    Known answers of the tia_ac bench on an ideal loop
# ------------------------------------------------------------------------------

import math
import pathlib
import re

import numpy as np
import pytest
from scipy import signal

from tabrec.ngspice import SimulationError, figures, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tia_ac.sp"
IDEAL = ROOT / "tests" / "cases" / "tia_ideal.spice"


def bench_body():
    """The bench's probes and control section, all that follows its includes."""
    lines = BENCH.read_text().splitlines()
    first = max(number for number, line in enumerate(lines) if line.startswith(".include")) + 1
    return "\n".join(lines[first:lines.index(".end")])


def ideal_deck(case, circuit=None):
    params = "\n".join(f".param {name} = {value:.6g}" for name, value in case.items())
    circuit = IDEAL.read_text() if circuit is None else circuit
    return "\n".join(["tia_ac on an ideal loop", params, circuit, bench_body(), ".end", ""])


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

BASE = dict(cin=400e-15, g0=1.5e-3, gp=0.1e-3, gmf=0.8e-3, cf=60e-15, cwire=20e-15,
            gx=1.0e-3, a=8.0, rout=400.0, cout=100e-15, tgate=0.0)

CASES = {
    "lag_above_pole": BASE,
    "lag_below_pole": dict(BASE, cin=300e-15, g0=1.0e-3, gx=2.0e-3, cf=80e-15, cwire=40e-15),
    "slow_output":    dict(BASE, rout=1000.0, cout=130e-15),
    "gate_lag":       dict(BASE, tgate=80e-12),
}


# ------------------------------------------------------------------------------
# Answers from the element values
# ------------------------------------------------------------------------------

def loop_conductance(case):
    return case["a"] * case["gp"] * case["gx"] / case["gmf"]


def element_answers(case):
    """Figures that the element values give in closed form."""
    conductance = case["g0"] + loop_conductance(case)
    pole = conductance / (2 * math.pi * case["cin"])
    zero = case["gmf"] / (2 * math.pi * (case["cf"] + case["cwire"]))
    return dict(gate_ms=case["g0"] * 1e3, feedback_ms=loop_conductance(case) * 1e3,
                loop_gain=loop_conductance(case) / case["g0"], cin_ff=case["cin"] * 1e15,
                pole_ghz=pole / 1e9, zero_ghz=zero / 1e9, zero_to_pole=zero / pole,
                out_pole_ghz=1e-9 / (2 * math.pi * case["rout"] * case["cout"]),
                zt_dbohm=20 * math.log10(case["a"] / conductance))


def transfer(case, output_pole=True):
    """Numerator and denominator of the differential transimpedance in s."""
    output = [case["rout"] * case["cout"] if output_pole else 0.0, 1.0]
    lag    = [case["tgate"], 1.0]
    zero   = [case["cf"] + case["cwire"], case["gmf"]]
    numerator = case["a"] * np.polymul(lag, zero)
    loop = np.polymul(np.polymul([case["cin"], case["g0"]], output), np.polymul(lag, zero))
    return numerator, np.polyadd(loop, [case["a"] * case["gp"] * case["gx"]])


def response_answers(case, output_pole=True):
    """Bandwidth, peaking, delay spread and step of the closed loop."""
    numerator, denominator = transfer(case, output_pole)
    frequency = np.logspace(6, 11, 20001)
    s = 2j * np.pi * frequency
    response = np.polyval(numerator, s) / np.polyval(denominator, s)
    level = 20 * np.log10(np.abs(response))
    low = 20 * math.log10(numerator[-1] / denominator[-1])

    below = np.argmax(level < low - 3)
    corner = np.interp(low - 3, level[below:below - 2:-1], frequency[below:below - 2:-1])
    delay = -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)
    band = (frequency >= 50e6) & (frequency <= corner)

    # Ramp over 10 ps as the bench's photocurrent does
    time = np.linspace(0, 2e-9, 20001)
    _, step, _ = signal.lsim((numerator, denominator), np.clip(time / 10e-12, 0, 1), time)
    step = step * denominator[-1] / numerator[-1]
    outside = np.nonzero(np.abs(step - 1) > 0.02)[0]

    return dict(bw_ghz=corner / 1e9, peaking_db=level.max() - low,
                delay_spread_ps=1e12 * (delay[band].max() - delay[band].min()),
                overshoot_pct=100 * (step.max() - 1), settle_ps=1e12 * time[outside[-1]])


def admittance(case, frequency):
    """Input admittance, and the zero node's response to the input."""
    s = 2j * math.pi * frequency
    output = 1 / (1 + s * case["rout"] * case["cout"])
    zero = case["a"] * case["gp"] * output / (case["gmf"] + s * (case["cf"] + case["cwire"]))
    return case["g0"] + s * case["cin"] + case["gx"] * zero / (1 + s * case["tgate"]), zero


def single_frequency_split(case):
    """Feedback in mS and capacitance in fF as the earlier bench split them at 500 MHz."""
    admittance_low, zero_low = admittance(case, 10e6)
    admittance_high, zero_high = admittance(case, 500e6)
    zero_high = zero_high / abs(zero_low)
    feedback = (admittance_high.real - abs(admittance_low)) / (zero_high.real - 1)
    capacitance = (admittance_high.imag - feedback * zero_high.imag) / (2 * math.pi * 500e6)
    return feedback * 1e3, capacitance * 1e15


# Exact answers get 1 %. The delay spread gets 10 %, since the bench's grid of
# 50 points a decade can stop 5 % short of the corner, where the delay falls.
TOLERANCE = dict(bw_ghz=dict(rel=0.01), peaking_db=dict(abs=0.05), delay_spread_ps=dict(rel=0.1),
                 overshoot_pct=dict(abs=0.5), settle_ps=dict(rel=0.03))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_known_answers(tmp_path, name):
    case = CASES[name]
    found = figures(run(tmp_path, ideal_deck(case)))
    for key, value in element_answers(case).items():
        assert found[key] == pytest.approx(value, rel=0.01), key
    for key, value in response_answers(case).items():
        assert found[key] == pytest.approx(value, **TOLERANCE[key]), key


def test_orders_follow_the_elements(tmp_path):
    above = figures(run(tmp_path / "above", ideal_deck(CASES["lag_above_pole"])))
    below = figures(run(tmp_path / "below", ideal_deck(CASES["lag_below_pole"])))
    assert above["zero_to_pole"] > 1 > below["zero_to_pole"]
    assert above["loop_gain"] < 1 < below["loop_gain"]
    assert above["gate_ms"] > above["feedback_ms"]
    assert below["gate_ms"] < below["feedback_ms"]


@pytest.mark.parametrize("current", [10e-6, -4e-6])
def test_operating_point_from_the_step_run(tmp_path, current):
    # The step run's first point is the operating point, so a DC photocurrent
    # shows as the loop's DC transimpedance times that current
    case = CASES["lag_above_pole"]
    circuit = IDEAL.read_text().replace("i2     0   j2   dc 0  ac 1",
                                        f"i2     0   j2   dc {current:.6g}  ac 1")
    found = figures(run(tmp_path, ideal_deck(case, circuit=circuit)))
    conductance = case["g0"] + loop_conductance(case)
    assert found["offset_mv"] == pytest.approx(1e3 * case["a"] * current / conductance, rel=0.01)
    assert found["vcm_v"] == pytest.approx(0, abs=1e-9)


# ------------------------------------------------------------------------------
# Lags that the split must not see
# ------------------------------------------------------------------------------

def test_output_pole_changes_the_response_but_not_the_split(tmp_path):
    # The pole at 1.2 GHz sits in the loop, so the loop without it answers
    # otherwise, while the conductances and the capacitance stay the elements'
    case = CASES["slow_output"]
    found = figures(run(tmp_path, ideal_deck(case)))
    with_pole, without_pole = response_answers(case), response_answers(case, output_pole=False)
    for key in ("bw_ghz", "peaking_db", "overshoot_pct", "settle_ps"):
        assert found[key] == pytest.approx(with_pole[key], **TOLERANCE[key]), key
        assert found[key] != pytest.approx(without_pole[key], **TOLERANCE[key]), key
    for key in ("gate_ms", "feedback_ms", "cin_ff"):
        assert found[key] == pytest.approx(element_answers(case)[key], rel=0.01), key


def test_gate_lag_defeats_the_single_frequency_split(tmp_path):
    # The zero node's response carries every lag between the input and the
    # zero node, so the earlier 500 MHz split holds with the output pole and
    # fails on a lag behind the zero node
    feedback, capacitance = single_frequency_split(CASES["slow_output"])
    assert feedback == pytest.approx(element_answers(CASES["slow_output"])["feedback_ms"], rel=0.01)
    assert capacitance == pytest.approx(element_answers(CASES["slow_output"])["cin_ff"], rel=0.01)

    case = CASES["gate_lag"]
    answers = element_answers(case)
    feedback, capacitance = single_frequency_split(case)
    assert feedback != pytest.approx(answers["feedback_ms"], rel=0.5)
    assert capacitance != pytest.approx(answers["cin_ff"], rel=0.1)

    found = figures(run(tmp_path, ideal_deck(case)))
    for key in ("gate_ms", "feedback_ms", "cin_ff"):
        assert found[key] == pytest.approx(answers[key], rel=0.01), key


# ------------------------------------------------------------------------------
# Missing and garbled decks
# ------------------------------------------------------------------------------

def test_missing_zero_node_fails(tmp_path):
    circuit = re.sub(r"\bfeedback\b", "zero_node", IDEAL.read_text())
    with pytest.raises(SimulationError):
        run(tmp_path, ideal_deck(CASES["lag_above_pole"], circuit=circuit))
    assert "zero_ghz" not in figures((tmp_path / "run.log").read_text())


# A response that rises as the lag opens the loop, a ring that grows, a tail
# with a time constant of 8 ns, and a ring that settles at 1.85 ns, inside the
# window that sets the final value
GARBLED = {
    "no_corner":    (dict(BASE, cin=1e-18, cout=13e-15), "bw_ghz"),
    "growing_ring": (dict(BASE, gx=12e-3, cf=300e-15, cout=400e-15), "settle_ps"),
    "slow_tail":    (dict(BASE, cin=20e-12), "settle_ps"),
    "late_ring":    (dict(BASE, cin=600e-15, g0=1.0e-3, gx=2.0e-3, cf=200e-15, cwire=40e-15),
                     "settle_ps"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_deck_fails_without_figure(tmp_path, name):
    case, figure = GARBLED[name]
    with pytest.raises(SimulationError):
        run(tmp_path, ideal_deck(case))
    assert figure not in figures((tmp_path / "run.log").read_text())
