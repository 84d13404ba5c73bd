# ------------------------------------------------------------------------------
# test_sampler_bus.py    Known answers of the sampler_bus bench on ideal samplers
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from tabrec.ngspice import SimulationError, figures, run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sampler_bus.sp"
IDEAL = ROOT / "tests" / "cases" / "sampler_bus_ideal.spice"

LOAD     = 330.0
SAMPLERS = ["d0", "e90", "d180", "e270"]


def bench_control():
    """The bench's control section, from .control to .endc."""
    text = BENCH.read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def ideal_deck(case, clock_e270="ck_e270"):
    params = "\n".join(f".param {name} = {value:.6g}" for name, value in case.items())
    circuit = IDEAL.read_text().replace("{clock_e270}", clock_e270)
    return "\n".join(["sampler_bus on ideal samplers", ".param vdd = 1.8", params, circuit,
                      bench_control(), ".end", ""])


def kicks(text):
    """The bench's lines `bus_kick S at O diff_mv D cm_mv C` as a dict."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"bus_kick (\w+) at (\w+) diff_mv (\S+) cm_mv (\S+)", line.strip())
        if match:
            found[(match[1], match[2])] = (float(match[3]), float(match[4]))
    return found


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

# Unequal kicks on every sampler, so a swapped sampler or input shows
BASE = dict(aperture=40e-12, cbus=15e-15,
            first_d0=0.2e-9, first_e90=0.45e-9, first_d180=0.7e-9, first_e270=0.95e-9,
            kp_d0=10e-6, kn_d0=4e-6, kp_e90=2e-6, kn_e90=8e-6,
            kp_d180=6e-6, kn_d180=6e-6, kp_e270=12e-6, kn_e270=0.0)


def expected(case):
    """Each sampler moves the bus only at the instant of the one 250 ps after it."""
    answers = {}
    for index, sampler in enumerate(SAMPLERS):
        for other in SAMPLERS:
            if other == sampler:
                continue
            if other == SAMPLERS[(index + 1) % 4]:
                p, n = -LOAD * case[f"kp_{sampler}"], -LOAD * case[f"kn_{sampler}"]
                answers[(sampler, other)] = (1e3 * (p - n), 0.5e3 * (p + n))
            else:
                answers[(sampler, other)] = (0.0, 0.0)
    return answers


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_known_kicks_and_aperture(tmp_path):
    text = run(tmp_path, ideal_deck(BASE))
    found = figures(text)
    assert found["aperture_ps"] == pytest.approx(40.0, abs=1.5)
    measured = kicks(text)
    assert set(measured) == set(expected(BASE))
    for pair, (diff, common) in expected(BASE).items():
        assert measured[pair][0] == pytest.approx(diff, abs=0.05), pair
        assert measured[pair][1] == pytest.approx(common, abs=0.05), pair
    assert found["bus_kick_diff_mv"] == pytest.approx(3.96, abs=0.05)
    assert found["bus_kick_cm_mv"] == pytest.approx(2.31, abs=0.05)


def test_aperture_follows_the_sampler(tmp_path):
    found = figures(run(tmp_path, ideal_deck(dict(BASE, aperture=25e-12))))
    assert found["aperture_ps"] == pytest.approx(25.0, abs=1.5)


def test_aperture_at_the_clock_crossing(tmp_path):
    # A 100 fF bus delays the pins by over 20 ps, so the search must start early
    found = figures(run(tmp_path, ideal_deck(dict(BASE, aperture=1e-12, cbus=100e-15))))
    assert found["aperture_ps"] == pytest.approx(1.0, abs=1.5)


def test_swapped_inputs_flip_the_difference(tmp_path):
    case = dict(BASE, kp_d0=BASE["kn_d0"], kn_d0=BASE["kp_d0"])
    measured = kicks(run(tmp_path, ideal_deck(case)))
    assert measured[("d0", "e90")][0] == pytest.approx(+1.98, abs=0.05)
    assert measured[("d0", "e90")][1] == pytest.approx(-2.31, abs=0.05)


def test_swapped_clocks_move_the_kick(tmp_path):
    # E90 and D180 trade clock phases, so D0 kicks at D180's instant and E90 at E270's
    case = dict(BASE, first_e90=0.7e-9, first_d180=0.45e-9)
    measured = kicks(run(tmp_path, ideal_deck(case)))
    assert measured[("d0", "d180")] == pytest.approx((-1.98, -2.31), abs=0.05)
    assert measured[("d0", "e90")] == pytest.approx((0.0, 0.0), abs=0.05)
    assert measured[("e90", "e270")] == pytest.approx((1.98, -1.65), abs=0.05)


def test_missing_clock_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, ideal_deck(BASE, clock_e270="ck_gone"))
    text = (tmp_path / "run.log").read_text()
    assert "bus_kick_diff_mv" not in figures(text)
