#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane_mismatch.py    Front end and clocks in PRBS7 over mismatch
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))

import lane                                                      # noqa: E402
from tabrec import ngspice                                       # noqa: E402
from tabrec.characterise import bias_levels, bias_nodeset, loop_start  # noqa: E402
from tabrec.eye import eye_height, resample                      # noqa: E402
from tabrec.lanebits import crossings                            # noqa: E402
from tabrec.prbs import align                                    # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

# The compare window opens 13 ns in, once the clock loops have settled from
# the operating point and ck0's phase lies within 5 ps of its last.
PREAMBLE = 16
COMPARED = 80
SENT     = PREAMBLE + COMPARED + 4

# Interpolator codes that training finds for the nominal lane at each corner
# (lane bench, README section 2), and the duty-cycle loops' settled bias from
# the nominal model bench's decision deck. Training on each sample would add a
# model bench run of 180 to 200 CPU s.
NOMINAL = {"tt":      (60, (0.8491, 0.8491)),
           "ss_hot":  (54, (0.8396, 0.8396)),
           "ss_cold": (49, (0.7539, 0.7539)),
           "ff_cold": (3,  (0.8632, 0.8632))}
TRIMS   = [-1, -1, -1, 0]    # D0 E90 D180 E270, the nominal lane's at every corner

# Leave the demultiplexers and divider out, two thirds of the lane deck's CPU
# time. Their 14 flip-flop clock pins on each phase take the charge of about
# 39 fF, but a 39 fF capacitor puts ck0's edges 2 to 9 ps late against the
# lane deck at tt, where 25 fF puts them within 5 ps.
PHASES = ("ck0", "ck90", "ck180", "ck270")
PINS   = "25f"

SAVED = ["v(xfront.slp)", "v(xfront.sln)", "v(ck0)", "v(ck180)", "v(sd0)", "v(sd180)", "v(railed)"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def front_instance(code, trims):
    """The victim's front end and clock path as in lane.spice, with the
    controls, code and trims as DC bench sources."""
    text = lane.code_controls(code, trims)
    text += ["* victim front end and clock path",
             "xfront pad2 iref ck0 ck90 ck180 ck270 " + " ".join(lane.TRIMS),
             "+ la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd 0 front",
             "xpi ckip ckin ckqp ckqn " + " ".join(lane.CODE_LINES) + " oip oin oqp oqn ib_pi vdd 0 pi",
             "xcki oip oin ck0 ck180 vdd 0 cml2cmos",
             "xckq oqp oqn ck90 ck270 vdd 0 cml2cmos",
             "iref vbench iref 50u"]
    for phase in PHASES:
        text.append(f"cw_{phase} {phase} 0 15f")
        text.append(f"cpins_{phase} {phase} 0 {PINS}")
    for stream in ("sd0", "se90", "sd180", "se270"):
        text.append(f"cw_{stream} {stream} 0 5f")
    return "\n".join(text)


def mismatch_deck(header, netlist, victim, aggressors, code, trims, clock_bias, bias):
    stop = lane.HOLD + len(victim) * lane.UI
    bias_i, bias_q = clock_bias
    body = [lane.sources(victim, aggressors), front_instance(code, trims),
            "* duty-cycle loops start at the nominal lane's settled bias",
            f".ic v(xcki.bias)={bias_i:.4f} v(xckq.bias)={bias_q:.4f}",
            bias_nodeset(["xfront", "xagg1", "xagg3"], bias),
            loop_start(["xfront", "xagg1", "xagg3"]),
            f".option {lane.SOLVER}", f".tran 20p {stop:.4e} 0 {lane.MAX_STEP:.4e}",
            ".save " + " ".join(SAVED),
            ".control", "run", "set wr_singlescale", "set wr_vecnames",
            "wrdata wave.txt " + " ".join(SAVED), ".endc"]
    return ngspice.deck_text("lane_mismatch: front end and clock path over mismatch", header, netlist,
                             "\n".join(body), lane.includes())


# ------------------------------------------------------------------------------
# Decisions and errors
# ------------------------------------------------------------------------------

def reads(times, output, clock, vdd, start):
    """A sampler's output at each rising edge of `clock` from `start` on, and
    those edges."""
    edges = crossings(times, clock, 0.5 * vdd)
    edges = edges[edges >= start]
    return edges, np.interp(edges, times, output)


def decisions(levels, vdd):
    """1 above 0.8 vdd, 0 below 0.2 vdd, and None between, which no sent bit
    equals."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd!r} V is not positive")
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise ValueError("a sampler level is not finite")
    return [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]


def alternating(first, second, count):
    """Two streams' reads (edges, levels) in time order, at most `count`, up
    to the first place where they stop alternating, which a missing clock
    edge causes."""
    (first_edges, first_levels), (second_edges, second_levels) = first, second
    if len(first_edges) != len(first_levels) or len(second_edges) != len(second_levels):
        raise ValueError("each stream needs one level for each edge")
    edges = np.concatenate([first_edges, second_edges])
    levels = np.concatenate([first_levels, second_levels])
    stream = np.concatenate([np.zeros(len(first_edges), int), np.ones(len(second_edges), int)])
    order = np.argsort(edges, kind="stable")
    repeats = np.nonzero(np.diff(stream[order]) == 0)[0]
    end = min(count, repeats[0] + 1 if repeats.size else edges.size)
    return edges[order][:end], levels[order][:end]


def count_errors(received, sent):
    """Errors at the alignment of `sent` that matches best, and its shift;
    an undecided read (None) is an error."""
    if not all(bit in (0, 1, None) for bit in received):
        raise ValueError("received bits must be 0, 1 or None")
    shift, errors = align(list(received), list(sent))
    return errors, shift


def judge(columns, victim, vdd):
    """Errors of the data samplers D0 and D180 over COMPARED decisions, the
    slicer-input eye and the railed flag. A decision that a missing clock
    edge leaves out counts as an error, and so does every one after it,
    since the demultiplexers lose their framing there."""
    times = columns["time"]
    start = lane.HOLD + PREAMBLE * lane.UI

    # Each data sampler is read half a cycle after its decision, on the other
    # data sampler's clock, as the demultiplexer's retiming flip-flop reads it
    d0 = reads(times, columns["v(sd0)"], columns["v(ck180)"], vdd, start)
    d180 = reads(times, columns["v(sd180)"], columns["v(ck0)"], vdd, start)
    edges, levels = alternating(d0, d180, COMPARED)
    if edges.size < COMPARED and times[-1] < start + (COMPARED + 1) * lane.UI:
        raise ValueError(f"the run ends before its {COMPARED} decisions")
    received = decisions(levels, vdd)
    missing = COMPARED - len(received)
    errors, shift = count_errors(received, victim) if received else (0, None)

    grid, slicer = resample(times, columns["v(xfront.slp)"] - columns["v(xfront.sln)"], lane.STEP)
    height, _ = eye_height(grid, slicer, victim[PREAMBLE:PREAMBLE + COMPARED], start, lane.UI,
                           lane.WINDOW, (0, 3 * lane.UI), lane.STEP)

    inside = (times >= start) & (times <= start + COMPARED * lane.UI)
    found = {"errors": errors + missing, "bits": COMPARED, "missing": missing,
             "undecided": received.count(None), "eye_mv": 1e3 * height,
             "railed": float(columns["v(railed)"][inside].max()) / vdd}
    if received:
        found["latency_ui"] = (edges[0] - lane.HOLD) / lane.UI - shift
    return found


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(environment):
    corner = environment["corner"]
    if corner not in NOMINAL:
        raise ValueError(f"no nominal code for corner {corner}")
    code, clock_bias = NOMINAL[corner]
    folder = pathlib.Path(environment["dir"])
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]
    victim, aggressors = lane.patterns(SENT)

    usage = {}
    with lane.step("transistor deck", "lane_mismatch"):
        bias = bias_levels(folder / "bias", header, netlist)
        ngspice.run(folder / "lane", mismatch_deck(header, netlist, victim, aggressors, code, TRIMS,
                                                   clock_bias, bias), usage=usage)
    result = judge(ngspice.read_columns(folder / "lane" / "wave.txt", SAVED), victim, vdd)

    for name in ("errors", "bits", "missing", "undecided", "latency_ui", "eye_mv", "railed"):
        if name in result:
            print(f"{name} = {result[name]:.6g}")
    print(f"code = {code}")
    print(f"deck_cpu_s = {usage['cpu_s']:.1f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")


if __name__ == "__main__":
    lane.run_command(main, "lane_mismatch")
