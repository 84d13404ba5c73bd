# ------------------------------------------------------------------------------
# test_tia_offset.py    Offset search of the tia_offset bench on known curves
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from tabrec.ngspice import run

ROOT  = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tia_offset.sp"
SPEC  = importlib.util.spec_from_file_location("tia_offset", ROOT / "benches" / "tia_offset.py")
tia_offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tia_offset)

RampError = tia_offset.RampError


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_of_a_line_both_slopes():
    current = np.linspace(-200, 200, 81)
    assert tia_offset.zero_crossing(current, 2e-3 * (current - 12.5)) == pytest.approx(12.5)
    assert tia_offset.zero_crossing(current, -5e-3 * (current + 37.5)) == pytest.approx(-37.5)
    assert tia_offset.zero_crossing(current[::-1], 2e-3 * (current[::-1] - 12.5)) == pytest.approx(12.5)


def test_crossing_on_a_grid_point():
    current = np.array([-10.0, 0.0, 10.0, 20.0])
    assert tia_offset.zero_crossing(current, np.array([-2.0, -1.0, 0.0, 1.0])) == 10.0


def test_crossing_nearest_zero_current_either_order():
    current = np.linspace(-200, 200, 401)
    difference = (current + 80) * (current - 30)
    assert tia_offset.zero_crossing(current, difference) == pytest.approx(30)
    assert tia_offset.zero_crossing(current, -difference) == pytest.approx(30)
    assert tia_offset.zero_crossing(current, (current - 80) * (current + 30)) == pytest.approx(-30)


def test_no_crossing_is_none():
    current = np.linspace(-200, 200, 41)
    assert tia_offset.zero_crossing(current, 0.05 + 1e-4 * current ** 2) is None
    assert tia_offset.zero_crossing(current, -0.01 - 1e-5 * (current + 200)) is None


def test_garbled_crossing_input_fails():
    for current, difference in (([0, 1, 1, 2], [-1, 0, 1, 2]), ([0, 2, 1], [-1, 0, 1]),
                                ([0, 1], [-1, 0, 1]), ([0], [0]), ([0, 1, 2], [-1, np.nan, 1])):
        with pytest.raises(RampError):
            tia_offset.zero_crossing(np.array(current, float), np.array(difference, float))


# ------------------------------------------------------------------------------
# Ramps
# ------------------------------------------------------------------------------

def ramp_columns(offset, cascode=1.3, points=(0, -200, 200)):
    """The deck's ramp: down from zero to -200 uA and up to +200 uA, with a
    repeated point at each corner as a simulator writes a breakpoint."""
    legs = [np.linspace(a, b, 101) for a, b in zip(points[:-1], points[1:])]
    search = np.concatenate([np.array([0.0, 0.0])] + legs)
    time = np.arange(search.size) * 1e-9
    difference = 2e-3 * (search - offset)
    return {"time": time, "v(search)": search, "v(outp)": 0.9 + difference / 2,
            "v(outn)": 0.9 - difference / 2, "v(xtia.cascode_bias)": cascode + 1e-4 * search}


def test_offset_and_cascode_of_a_ramp():
    assert tia_offset.offset_figures(ramp_columns(12.0)) == pytest.approx((12.0, 1.3))
    assert tia_offset.offset_figures(ramp_columns(-48.0, 0.85)) == pytest.approx((-48.0, 0.85))


def test_offset_beyond_the_span_fails_the_row():
    for offset in (250.0, -250.0):
        found, cascode = tia_offset.offset_figures(ramp_columns(offset))
        assert found == tia_offset.NO_ZERO and found > 25
        assert cascode == pytest.approx(1.3)


def test_ramp_short_of_the_span_fails():
    with pytest.raises(RampError):
        tia_offset.offset_figures(ramp_columns(0.0, points=(0, -200, 150)))
    with pytest.raises(RampError):
        tia_offset.offset_figures(ramp_columns(0.0, points=(0, -100, 200)))


def test_ramp_that_falls_on_its_rising_leg_fails():
    with pytest.raises(RampError):
        tia_offset.offset_figures(ramp_columns(0.0, points=(0, -200, 100, 50, 200)))


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_ramp(path, columns, header=None):
    names = header or ["time"] + tia_offset.COLUMNS
    data = np.column_stack([columns[name] for name in ["time"] + tia_offset.COLUMNS])
    np.savetxt(path, data, header=" ".join(names), comments="")


def test_read_ramp_round_trip(tmp_path):
    write_ramp(tmp_path / "tia_ramp_0", ramp_columns(5.0))
    columns = tia_offset.read_ramp(tmp_path / "tia_ramp_0")
    assert tia_offset.offset_figures(columns) == pytest.approx((5.0, 1.3))


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(RampError):
        tia_offset.read_ramp(tmp_path / "tia_ramp_0")
    write_ramp(tmp_path / "swapped", ramp_columns(5.0),
               header=["time", "v(search)", "v(outn)", "v(outp)", "v(xtia.cascode_bias)"])
    with pytest.raises(RampError):
        tia_offset.read_ramp(tmp_path / "swapped")
    (tmp_path / "text").write_text("time v(search) v(outp) v(outn) v(xtia.cascode_bias)\n1 2 x 4 5\n")
    with pytest.raises(RampError):
        tia_offset.read_ramp(tmp_path / "text")
    columns = ramp_columns(5.0)
    columns["v(outp)"][10] = np.nan
    write_ramp(tmp_path / "nan", columns)
    with pytest.raises(RampError):
        tia_offset.read_ramp(tmp_path / "nan")


def test_main_needs_every_level(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RampError):
        tia_offset.main()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_ramp(tmp_path / "tia_ramp_0", ramp_columns(5.0))
    write_ramp(tmp_path / "tia_ramp_20", ramp_columns(5.0))
    with pytest.raises(RampError):
        tia_offset.main()


# ------------------------------------------------------------------------------
# Deck on a stand-in TIA
# ------------------------------------------------------------------------------

# The stand-in holds its input at 0.7 V and turns the net input current less
# its offset into 2 kOhm of differential output, outp rising with current into
# the input as the TIA's does. Its cascode bias reads 1.25 V at zero current.
STAND_IN = """
.param vdd=1.8
.subckt esd_pad pad vdd vss
rleak pad vss 1g
.ends esd_pad
.subckt gm_bias ib izero vdd vss
iib vdd ib 50u
iizero vdd izero 50u
.ends gm_bias
.subckt tia in outp outn izero ib vdd vss
rib ib vss 10k
rizero izero vss 10k
vin in vss 0.7
bp outp vss v = 0.9 + 1000 * (i(vin) - {offset})
bn outn vss v = 0.9 - 1000 * (i(vin) - {offset})
bc cascode_bias vss v = 1.25 + 1000 * i(vin)
.ends tia
"""


def deck_on_stand_in(offset):
    lines = BENCH.read_text().splitlines()
    body = "\n".join(lines[1:lines.index(".end")])
    return "\n".join([lines[0], STAND_IN.replace("{offset}", f"{offset:.6e}"), body, ".end", ""])


@pytest.mark.parametrize("offset, expected", [(12e-6, 12.0), (-37e-6, -37.0), (150e-6, 150.0),
                                              (250e-6, tia_offset.NO_ZERO),
                                              (-250e-6, tia_offset.NO_ZERO)])
def test_deck_finds_the_stand_in_offset(tmp_path, monkeypatch, capsys, offset, expected):
    run(tmp_path, deck_on_stand_in(offset))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    tia_offset.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(f"{name}_{level}" for level in tia_offset.LEVELS
                                     for name in ("tia_offset_ua", "cascode_bias_v"))
    for level in tia_offset.LEVELS:
        assert float(printed[f"tia_offset_ua_{level}"]) == pytest.approx(expected, abs=0.2)
        assert float(printed[f"cascode_bias_v_{level}"]) == pytest.approx(1.25, abs=1e-3)
