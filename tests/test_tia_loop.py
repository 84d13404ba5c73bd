# ------------------------------------------------------------------------------
# test_tia_loop.py    Known answers of the broken TIA loop
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import numpy as np
import pytest
from scipy import optimize

from tabrec.loop import LoopError, analyse, least_return, margins
from tabrec.ngspice import read_columns, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "tia_loop_ideal.spice"

SPEC  = importlib.util.spec_from_file_location("tia_loop", ROOT / "benches" / "tia_loop.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# The bench's grid, 50 points a decade from 1 MHz to 20 GHz
FREQUENCY = np.logspace(6, math.log10(20e9), int(round(50 * math.log10(20e9 / 1e6))) + 1)


# ------------------------------------------------------------------------------
# Closed-form answers of T0 / ((1 + s/p_in)(1 + s/p_out)(1 + s/p_lag))
# ------------------------------------------------------------------------------

def transfer(case, frequency):
    s = 2j * np.pi * np.asarray(frequency)
    zero = 1 / (1 + s / (2 * np.pi * case["lag"]))
    return case["gain"] / ((1 + s / (2 * np.pi * case["input"])) * (1 + s / (2 * np.pi * case["output"]))) * zero, zero


def phase_deg(case, frequency):
    return -math.degrees(sum(math.atan(frequency / case[name]) for name in ("input", "output", "lag")))


def answers(case):
    """Figures from the poles, by root finding on the closed form."""
    level = lambda f: abs(transfer(case, f)[0])                           # noqa: E731
    unity = optimize.brentq(lambda f: level(f) - 1, 10e6, 20e9, xtol=1, rtol=1e-12)
    turn = optimize.brentq(lambda f: phase_deg(case, f) + 180, 10e6, 1e12, xtol=1, rtol=1e-12)

    fine = np.logspace(7, 10, 300001)
    back = np.abs(1 + transfer(case, fine)[0])

    inner = [1 / (2 * np.pi * case["input"] * 2 * np.pi * case["output"]),
             1 / (2 * np.pi * case["input"]) + 1 / (2 * np.pi * case["output"]), 1 + case["gain"]]
    roots = np.roots(inner)
    dominant = roots[np.argmin(np.abs(roots))]
    pole = abs(dominant) if abs(dominant.imag) > 0 else -dominant.real

    return dict(loop_gain=level(10e6), ugf_ghz=unity / 1e9, phase_margin_deg=180 + phase_deg(case, unity),
                gain_margin_db=-20 * math.log10(level(turn)), return_min=back.min(),
                return_min_ghz=fine[back.argmin()] / 1e9, lag_ghz=case["lag"] / 1e9,
                loop_pole_ghz=pole / (2 * np.pi * 1e9),
                zero_to_loop_pole=case["lag"] / (pole / (2 * np.pi)))


TOLERANCE = dict(loop_gain=dict(rel=1e-3), ugf_ghz=dict(rel=1e-3), phase_margin_deg=dict(abs=0.1),
                 gain_margin_db=dict(abs=0.02), return_min=dict(rel=1e-3), return_min_ghz=dict(rel=0.01),
                 lag_ghz=dict(rel=1e-3), loop_pole_ghz=dict(rel=2e-3), zero_to_loop_pole=dict(rel=2e-3))

CASES = {
    "input_below_output": dict(gain=2.7, input=0.55e9, output=3.3e9, lag=2.9e9),
    "input_above_output": dict(gain=2.7, input=3.3e9, output=0.55e9, lag=2.9e9),
    "lag_below_pole":     dict(gain=3.0, input=0.8e9, output=4.0e9, lag=1.2e9),
    "overdamped":         dict(gain=1.5, input=0.1e9, output=8.0e9, lag=5.0e9),
}


# ------------------------------------------------------------------------------
# Known loops
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CASES))
def test_known_loop(name):
    case = CASES[name]
    loop, zero = transfer(case, FREQUENCY)
    found, notes = analyse(FREQUENCY, loop, zero)
    assert notes == []
    for key, value in answers(case).items():
        assert found[key] == pytest.approx(value, **TOLERANCE[key]), key


def test_orders_follow_the_poles():
    found = {name: analyse(FREQUENCY, *transfer(case, FREQUENCY))[0] for name, case in CASES.items()}
    assert found["input_below_output"]["zero_to_loop_pole"] > 1 > found["lag_below_pole"]["zero_to_loop_pole"]
    assert found["overdamped"]["loop_pole_q"] < 0.5 < found["input_below_output"]["loop_pole_q"]
    for key in ("ugf_ghz", "phase_margin_deg", "gain_margin_db", "return_min", "loop_pole_ghz"):
        assert found["input_below_output"][key] == pytest.approx(found["input_above_output"][key], rel=1e-9)


def test_a_scaled_zero_node_leaves_the_figures():
    # The zero node's response is read against the outputs, so its level and
    # sign carry no meaning for the loop
    case = CASES["input_below_output"]
    loop, zero = transfer(case, FREQUENCY)
    assert analyse(FREQUENCY, loop, -0.38 * zero)[0] == pytest.approx(analyse(FREQUENCY, loop, zero)[0])


def test_lag_moves_only_the_lag():
    case = CASES["input_below_output"]
    near, _ = analyse(FREQUENCY, *transfer(case, FREQUENCY))
    far, _ = analyse(FREQUENCY, *transfer(dict(case, lag=2 * case["lag"]), FREQUENCY))
    assert far["loop_pole_ghz"] == pytest.approx(near["loop_pole_ghz"], rel=1e-3)
    assert far["zero_to_loop_pole"] == pytest.approx(2 * near["zero_to_loop_pole"], rel=2e-3)
    assert far["phase_margin_deg"] > near["phase_margin_deg"]


def test_loop_that_never_turns():
    # Two poles: the phase reaches -180 degrees only at infinity, so the
    # margin is the least one in the sweep, at its end
    case = dict(gain=2.7, input=0.55e9, output=3.3e9)
    s = 2j * np.pi * FREQUENCY
    loop = case["gain"] / ((1 + s / (2 * np.pi * case["input"])) * (1 + s / (2 * np.pi * case["output"])))
    found, notes = margins(FREQUENCY, loop)
    assert found["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=1e-9)
    assert found["gain_margin_ghz"] == pytest.approx(FREQUENCY[-1] / 1e9)
    assert math.isfinite(found["gain_margin_db"])
    assert len(notes) == 1 and "stays above -180 degrees" in notes[0]


def test_least_return_inside_ten_gigahertz():
    # A dip at 15 GHz lies past the row's reach
    loop = np.full(FREQUENCY.size, 1.0 + 0j)
    loop[np.argmin(np.abs(FREQUENCY - 15e9))] = -0.9
    loop[np.argmin(np.abs(FREQUENCY - 2e9))] = -0.5
    least, where = least_return(FREQUENCY, loop)
    assert least == pytest.approx(0.5, abs=0.05)
    assert where == pytest.approx(2e9, rel=0.05)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def garbled():
    loop, zero = transfer(CASES["input_below_output"], FREQUENCY)
    with_nan = loop.copy()
    with_nan[40] = np.nan
    shuffled = FREQUENCY.copy()
    shuffled[[30, 31]] = shuffled[[31, 30]]
    short = FREQUENCY < 5e9
    return {
        "nan":            (FREQUENCY, with_nan, zero),
        "empty":          ([], [], []),
        "unsorted":       (shuffled, loop, zero),
        "lengths":        (FREQUENCY, loop[:-1], zero),
        "short_sweep":    (FREQUENCY[short], loop[short], zero[short]),
        "positive":       (FREQUENCY, -loop, zero),
        "weak":           (FREQUENCY, loop / 4, zero),
        "flat_zero_node": (FREQUENCY, loop, np.ones(FREQUENCY.size)),
        "text":           (FREQUENCY, ["loop"] * FREQUENCY.size, zero),
    }


@pytest.mark.parametrize("name", sorted(garbled()))
def test_garbled_input_fails(name):
    with pytest.raises(LoopError):
        analyse(*garbled()[name])


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt tia in outp outn vss
X7 vss feedback feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 in feedback vss vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15
X41 vss feedback in vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15
xfeedback  in  feedback  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+          ad=0.1218  as=0.1218   $ copy of Mf
X24 tail outn feedback vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
Cw19 in feedback 2.5e-16
.ends tia
.subckt other in feedback vss
X1 in feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""


def test_rewrite_moves_every_feedback_device():
    text, moved = bench.broken_tia(NETLIST)
    lines = text.splitlines()
    assert moved == 3
    assert "X8 in loop_gate vss vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15" in lines
    assert "X8_load loop_in loop_load vss vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15" in lines
    assert "X41 vss loop_gate in vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15" in lines
    assert "X41_load vss loop_load loop_in vss sky130_fd_pr__nfet_01v8 ad=0.0693 w=0.42 l=0.15" in lines
    assert ("xfeedback in loop_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 "
            "ad=0.1218 as=0.1218") in lines
    assert "eloop_in loop_in vss in vss 1" in lines

    # Mf, the pair, the wiring and other cells stay
    for line in ("X7 vss feedback feedback vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                 "X24 tail outn feedback vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15",
                 "Cw19 in feedback 2.5e-16", "X1 in feedback vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"):
        assert line in lines, line
    assert lines.index("eloop_in loop_in vss in vss 1") < lines.index(".ends tia")


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("feedback vss vss", "feedback_match vss vss").replace("vss feedback in", "vss feedback_match in")
    .replace("in  feedback  vss", "in  feedback_match  vss"),
    NETLIST.replace(".subckt tia", ".subckt tia_other"),
    NETLIST + NETLIST,
    NETLIST.replace(".ends tia\n", ""),
])
def test_rewrite_without_one_feedback_device_fails(netlist):
    with pytest.raises(bench.NetlistError):
        bench.broken_tia(netlist)


def test_rewrite_leaving_a_closed_finger_fails():
    # A finger from in to another net still closes the loop
    netlist = NETLIST.replace("X24 tail", "X25 in feedback tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX24 tail")
    with pytest.raises(bench.NetlistError, match="X25"):
        bench.broken_tia(netlist)


def test_rewrite_of_the_schematic():
    text, moved = bench.broken_tia((ROOT / "spice" / "tia.spice").read_text())
    assert moved == 1
    assert "xfeedback in loop_gate vss vss" in text
    assert "xfeedback_load loop_in loop_load vss vss" in text


# ------------------------------------------------------------------------------
# The bench's deck on ideal loops
# ------------------------------------------------------------------------------

ELEMENTS = dict(cin=300e-15, g0=1.0e-3, a=8.0, rout=400.0, cout=100e-15, gp=0.1e-3, gmf=0.8e-3,
                cf=30e-15, cwire=10e-15, cgate=4e-15, gx=2.7e-3)


def poles(elements):
    capacitance = elements["cf"] + elements["cwire"] + elements["cgate"]
    return dict(gain=elements["a"] * elements["gp"] * elements["gx"] / (elements["g0"] * elements["gmf"]),
                input=elements["g0"] / (2 * math.pi * elements["cin"]),
                output=1 / (2 * math.pi * elements["rout"] * elements["cout"]),
                lag=elements["gmf"] / (2 * math.pi * capacitance))


@pytest.mark.parametrize("elements", [ELEMENTS, dict(ELEMENTS, cf=80e-15, gx=2.0e-3)])
def test_bench_deck_on_ideal_loops(tmp_path, elements):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(f".param {name} = {value:.6g}" for name, value in elements.items()) + "\n")
    found, _ = bench.measure(tmp_path / "run", header, IDEAL, [])
    assert found["moved_devices"] == 2
    for key, value in answers(poles(elements)).items():
        assert found[key] == pytest.approx(value, **TOLERANCE[key]), key
