# ------------------------------------------------------------------------------
# test_characterise.py    Deck outputs to lane parameters
# ------------------------------------------------------------------------------

import pathlib
import re
import shutil

import numpy as np
import pytest

from tabrec import characterise as ch
from tabrec.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]

UI = ch.UI


def decision_log(**changes):
    values = {f"decision_ps_{code:02d}": f"{(180 + 15.625 * code) % 1000:.3f}" for code in range(64)}
    for code in range(64):
        values[f"error_e90_ps_{code:02d}"] = "1.5"
        values[f"error_d180_ps_{code:02d}"] = "-2.0"
        values[f"error_e270_ps_{code:02d}"] = "0.5"
    values.update(skew_e90_ps="1.5", skew_d180_ps="-2.0", skew_e270_ps="0.5", trim_shift_ps="3.25",
                  inl_deg="4.1", bias_i_v="0.871", bias_q_v="0.874", skew_ps="1.25", dcd_ps="0.75",
                  held_drift_ps="0.2", held_code_skew="32", held_code_duty="17")
    values.update(changes)
    lines = ["Circuit: pi decision", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value}" for name, value in values.items() if value is not None]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decision bench
# ------------------------------------------------------------------------------

def test_decision_figures_read():
    found = ch.decision_figures(decision_log())
    assert found["decision_ps_00"] == 180.0
    assert found["decision_ps_63"] == pytest.approx((180 + 15.625 * 63) % 1000, abs=1e-3)
    assert found["error_d180_ps_17"] == -2.0 and found["inl_deg"] == 4.1


def test_clock_figures_read_unswapped():
    found = ch.decision_figures(decision_log(skew_ps="3.5", dcd_ps="0.5"))
    assert (found["skew_ps"], found["dcd_ps"]) == (3.5, 0.5)
    found = ch.decision_figures(decision_log(skew_ps="0.5", dcd_ps="3.5"))
    assert (found["skew_ps"], found["dcd_ps"]) == (0.5, 3.5)


def test_every_code_keeps_its_own_errors():
    # one code's errors apart from the rest, each sampler's in its own column
    found = ch.decision_figures(decision_log(error_e90_ps_40="6.0", error_d180_ps_41="-7.5",
                                             error_e270_ps_00="9.25"))
    skews = ch.code_skews(found)
    assert skews.shape == (64, 4) and not skews[:, 0].any()
    assert skews[40] == pytest.approx([0.0, 6e-12, -2e-12, 0.5e-12])
    assert skews[41] == pytest.approx([0.0, 1.5e-12, -7.5e-12, 0.5e-12])
    assert skews[0] == pytest.approx([0.0, 1.5e-12, -2e-12, 9.25e-12])
    assert skews[63] == pytest.approx([0.0, 1.5e-12, -2e-12, 0.5e-12])


def test_mean_skews_are_not_needed():
    found = ch.decision_figures(decision_log(skew_e90_ps=None, skew_d180_ps=None, skew_e270_ps=None))
    assert found["error_e90_ps_00"] == 1.5


def test_measure_lines_with_more_words_read():
    log = decision_log(trim_shift_ps="3.25e+00 targ= 1.2e-09 trig= 1.1e-09")
    assert ch.decision_figures(log)["trim_shift_ps"] == 3.25


@pytest.mark.parametrize("changes", [{"decision_ps_17": None}, {"inl_deg": None}, {"decision_ps_05": "abc"},
                                     {"decision_ps_00": "1000.5"}, {"decision_ps_01": "-3"},
                                     {"trim_shift_ps": ""}, {"error_e90_ps_00": None},
                                     {"error_d180_ps_63": None}, {"error_e270_ps_31": "x1"},
                                     {"error_e90_ps_12": "nan"}, {"error_d180_ps_07": "600"},
                                     {"error_e270_ps_40": ""}, {"bias_i_v": None},
                                     {"bias_q_v": "x"}, {"skew_ps": None}, {"dcd_ps": "y"},
                                     {"held_drift_ps": None}])
def test_missing_or_garbled_decision_line_fails(changes):
    with pytest.raises(ValueError):
        ch.decision_figures(decision_log(**changes))


def test_repeated_decision_line_must_agree():
    for line in ("decision_ps_03 = 240.0", "error_e270_ps_03 = 0.75"):
        with pytest.raises(ValueError):
            ch.decision_figures(decision_log() + line + "\n")
    assert ch.decision_figures(decision_log() + "inl_deg = 4.1\n")["inl_deg"] == 4.1


def test_decision_deck_text():
    deck = ch.decision_deck("pi_decision: phase at the decision\nvdd vdd 0 {vdd}\n.end\n", "h.spice", "n.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["pi_decision: phase at the decision", ".include h.spice", ".include n.spice"]
    assert "vdd vdd 0 {vdd}" in lines and lines.count(".end") == 1
    with pytest.raises(ValueError):
        ch.decision_deck("", "h.spice", "n.spice")


def test_decision_deck_includes_from_the_root():
    deck = ch.decision_deck("title\n.include benches/fixtures/clocks.spice\nvdd vdd 0 {vdd}\n", "h", "n")
    assert f".include {ch.ROOT / 'benches/fixtures/clocks.spice'}" in deck.splitlines()
    with pytest.raises(ValueError):
        ch.decision_deck("title\n.include benches/fixtures/nowhere.spice\n", "h", "n")


def test_missing_decision_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "DECISION", tmp_path / "pi_decision.sp")
    with pytest.raises(ValueError):
        ch.characterise(tmp_path, "h.spice", "n.spice", "tt")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SimulationError):
        ch.slicer_wave(tmp_path)


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def shape(times, height, delay):
    return height * np.exp(-0.5 * ((times - delay) / 100e-12) ** 2)


def pulse_run(drift=0.0):
    times = np.arange(0, ch.PULSE_STOP, ch.STEP)
    values = 0.004 + drift * times / ch.HOLD
    heights = {"aggressor1": 0.002, "aggressor3": -0.003, "victim": 0.08}
    for name, (_, index) in ch.PULSED.items():
        start = ch.HOLD + index * UI
        values = values + shape(times - start, heights[name], 400e-12) * (times >= start - 1e-15)
    return times, values


def test_pulses_scaled_to_full_level():
    found = ch.pulses(*pulse_run())
    local = ch.STEP * np.arange(ch.SPAN * 100)
    for name, height in (("aggressor1", 0.002), ("aggressor3", -0.003), ("victim", 0.08)):
        assert found[name] == pytest.approx(10 * shape(local, height, 400e-12), abs=1e-9)


def test_pulses_refuse_drift_before_the_first_bit():
    with pytest.raises(ValueError):
        ch.pulses(*pulse_run(drift=0.002))


def test_pulses_refuse_a_short_run():
    times, values = pulse_run()
    with pytest.raises(ValueError):
        ch.pulses(times[:-200], values[:-200])


# ------------------------------------------------------------------------------
# LA curve from the sweep
# ------------------------------------------------------------------------------

def delayed_pulse(gain, delay=200e-12):
    """A 40 uA bit through `gain` V/A and a pure delay."""
    pulse = np.zeros(ch.SPAN * 100)
    first = int(round(delay / ch.STEP))
    pulse[first:first + 100] = gain * ch.FULL
    return pulse


def sweep_run(pulse_gain, curve, delay=200e-12):
    times = np.arange(0, ch.SWEEP[-1][0], ch.STEP)
    corners = np.array(ch.SWEEP)
    current = np.interp(times - delay, corners[:, 0], corners[:, 1])
    return times, curve(pulse_gain * (current - ch.MEAN))


def limiter(x):
    return 0.2 * np.tanh(x / 0.2) + 0.003


def test_sweep_linear_level_of_a_delayed_chain():
    times, _ = sweep_run(2e4, limiter)
    linear = ch.sweep_linear(times, delayed_pulse(2e4), ch.STEP, UI, ch.SWEEP)
    corners = np.array(ch.SWEEP)
    expected = 2e4 * (np.interp(times - 200e-12, corners[:, 0], corners[:, 1]) - ch.MEAN)
    assert linear == pytest.approx(expected, abs=2e-3)


def test_la_curve_recovered():
    times, values = sweep_run(2e4, limiter)
    linear = ch.sweep_linear(times, delayed_pulse(2e4), ch.STEP, UI, ch.SWEEP)
    curve_in, curve_out = ch.la_curve(times, values, linear)
    assert curve_in[0] < -0.5 and curve_in[-1] > 0.5
    assert curve_out == pytest.approx(limiter(curve_in), abs=2e-3)
    assert ch.curve_gain(curve_in, curve_out, 0.02) == pytest.approx(1.0, abs=0.02)


def test_pulse_twice_the_chain_halves_the_curve_gain():
    times, values = sweep_run(2e4, limiter)
    linear = ch.sweep_linear(times, delayed_pulse(4e4), ch.STEP, UI, ch.SWEEP)
    curve_in, curve_out = ch.la_curve(times, values, linear)
    assert ch.curve_gain(curve_in, curve_out, 0.04) == pytest.approx(0.5, abs=0.02)


def test_la_curve_refuses_a_falling_or_offset_curve():
    times, values = sweep_run(2e4, lambda x: -limiter(x))
    linear = ch.sweep_linear(times, delayed_pulse(2e4), ch.STEP, UI, ch.SWEEP)
    with pytest.raises(ValueError):
        ch.la_curve(times, values, linear)
    times, values = sweep_run(2e4, lambda x: limiter(x) + 0.5)
    with pytest.raises(ValueError):
        ch.la_curve(times, values, linear)


def test_pulse_sources_follow_the_aggressor_order():
    # j1 carries the first aggressor pattern (PRBS9), j3 the second (PRBS11)
    assert ch.PULSED["aggressor1"][0] == "j1" and ch.PULSED["aggressor3"][0] == "j3"
    assert ch.PULSED["victim"][0] == "j2"
    text = ch.pulse_sources()
    for node, index in ch.PULSED.values():
        block = text[text.index(f"iph_{node} 0 {node} pwl("):].split("+ )")[0]
        rise = ch.HOLD + index * UI + 0.5 * ch.RAMP
        assert f"{rise:.6e} {ch.MEAN + ch.SMALL:.6e}" in block


def test_front_deck_steps_at_its_limit():
    levels = {"ngate": 0.846, "pgate": 0.478, "rsource": 0.114, "start": 0.005}
    text = ch.front_deck("pulses", "header.spice", "cells.spice", ch.pulse_sources(), ch.PULSE_STOP,
                         ch.PULSE_STEP, levels)
    assert f".tran {ch.PULSE_STEP:.3e} {ch.PULSE_STOP:.4e} 0 {ch.PULSE_STEP:.3e}" in text
    assert ch.PULSE_STEP <= 15e-12 and ch.SWEEP_STEP <= 20e-12


def test_bias_nodeset_names_nodes_of_the_bias_cell():
    cell = (ROOT / "spice" / "gm_bias.spice").read_text()
    levels = {"ngate": 0.846, "pgate": 0.478, "rsource": 0.114, "start": 0.005}
    text = ch.bias_nodeset(["xfront", "xagg1"], levels)
    assert text.startswith(".nodeset ")
    assert text.count("=") == 2 * len(ch.BIAS_NODES)
    for node in ch.BIAS_NODES:
        assert re.search(rf"^x\w+\s+(\S+\s+)*{node}\s", cell, re.MULTILINE), node
        assert f"v(xagg1.xgm_bias.{node})={levels[node]:.4f}" in text
    deck = ch.front_deck("pulses", "h.spice", "c.spice", "", 1e-9, 1e-11, levels)
    assert "v(xfront.xgm_bias.pgate)=0.4780" in deck


def test_bias_nodeset_needs_every_level():
    with pytest.raises(KeyError):
        ch.bias_nodeset(["xfront"], {"ngate": 0.846, "pgate": 0.478})


def test_loop_start_names_nodes_of_the_offset_loop():
    cell = (ROOT / "spice" / "dcoc.spice").read_text()
    quiet, start = ch.loop_start(["xfront", "xagg1"]).splitlines()
    assert quiet.startswith(".ic ") and start.startswith(".nodeset ")
    assert quiet.count("=") == 2 * len(ch.QUIET_NODES) and start.count("=") == 2
    for node in [*ch.QUIET_NODES, "vcap"]:
        assert re.search(rf"^x\w+\s+(\S+\s+)*{node}\s", cell, re.MULTILINE), node
    assert "v(xagg1.xdcoc.upnode)=0 " in quiet and "v(xfront.xdcoc.dnnode)={vdd}" in quiet
    assert "v(xagg1.xdcoc.vcap)=0.70" in start
    deck = ch.front_deck("pulses", "h.spice", "c.spice", "", 1e-9, 1e-11,
                         {"ngate": 0.846, "pgate": 0.478, "rsource": 0.114, "start": 0.005})
    assert "v(xagg3.xdcoc.vcap)=0.70" in deck and "v(xagg3.xdcoc.dnon)=0" in deck


def stand_in_bias(folder, ngate, rsource):
    """Header and cells of a resistive gm_bias stand-in with known levels."""
    cells = folder / "cells.spice"
    cells.write_text("\n".join([
        ".subckt gm_bias ib izero vdd vss",
        f"vngate ngate vss {ngate}", "rpgate pgate vdd 1k", "rpgate_low pgate vss 3k",
        f"vrsource rsource vss {rsource}", "rstart start vss 1k",
        "rib ib vss 1meg", "rizero izero vss 1meg", ".ends gm_bias",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 m=1", "rd d s 1meg", ".ends", ""]))
    header = folder / "header.spice"
    header.write_text(".param vdd = 1.8\n")
    return header, cells


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bias_levels_read_each_node(tmp_path):
    header, cells = stand_in_bias(tmp_path, 0.85, 0.11)
    levels = ch.bias_levels(tmp_path / "run", header, cells)
    assert levels["ngate"] == pytest.approx(0.85) and levels["rsource"] == pytest.approx(0.11)
    assert levels["pgate"] == pytest.approx(1.35) and levels["start"] == pytest.approx(0.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bias_levels_refuse_a_bias_that_is_off(tmp_path):
    # ngate at the source level, the zero-current state
    header, cells = stand_in_bias(tmp_path, 0.0, 0.0)
    with pytest.raises(ValueError, match="bias is off"):
        ch.bias_levels(tmp_path / "run", header, cells)
