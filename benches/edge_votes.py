#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edge_votes.py    Edge votes either side of lock through the RTL
# ------------------------------------------------------------------------------

import concurrent.futures
import importlib.util
import pathlib
import re
import subprocess

ROOT = pathlib.Path.cwd()
SPEC = importlib.util.spec_from_file_location("lane", ROOT / "benches/lane.py")
lane = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lane)

from tabrec import ngspice                                       # noqa: E402
from tabrec.lanebits import votes                                # noqa: E402
from tabrec.parameters import load                               # noqa: E402
from tabrec.pi_code import CODES                                 # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

CASE     = ROOT / "tests/cases/lane_tt.json"
DETECTOR = ROOT / "rtl/bbpd.sv"
BENCH    = ROOT / "benches/edge_votes_tb.sv"
APART    = 8             # codes from lock, 125 ps
WORDS    = 8             # clk250 words a segment, four detector words
LEAST    = 8             # votes a segment must cast
SENT     = lane.PREAMBLE + 8 * WORDS + 1


# ------------------------------------------------------------------------------
# Detector words and votes
# ------------------------------------------------------------------------------

def detector_words(data, edge):
    """{data, edges} of each 16-bit word, bit 0 the oldest; a part word at the
    end is dropped."""
    if len(data) != len(edge):
        raise ValueError("data and edge streams differ in length")
    words = []
    for first in range(0, len(data) - 15, 16):
        value = 0
        for k in range(16):
            value |= data[first + k] << (16 + k) | edge[first + k] << k
        words.append(value)
    if len(words) < 2:
        raise ValueError("fewer than two detector words")
    return words


def rtl_votes(folder, words):
    """Early and late counts of the RTL's bbpd over `words`, the first word
    only priming it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "words.hex").write_text("".join(f"{word:08x}\n" for word in words))
    build = ["iverilog", "-g2012", "-o", str(folder / "votes.vvp"), str(DETECTOR), str(BENCH)]
    run = ["vvp", "-n", str(folder / "votes.vvp"), f"+words={folder / 'words.hex'}", f"+count={len(words)}"]
    for command in (build, run):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        (folder / "icarus.log").open("a").write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
            raise ValueError(f"{command[0]} failed, see {folder / 'icarus.log'}")
    found = dict(re.findall(r"^(early|late) = (\d+)$", done.stdout, re.M))
    if set(found) != {"early", "late"}:
        raise ValueError(f"the detector bench printed no votes, see {folder / 'icarus.log'}")
    return int(found["early"]), int(found["late"])


def toward_lock(below, above, least=LEAST):
    """1 when the segment below lock votes early (code up) and the one above
    votes late (code down), each with at least `least` votes."""
    (early_below, late_below), (early_above, late_above) = below, above
    if early_below + late_below < least or early_above + late_above < least:
        return 0
    return int(early_below > late_below and late_above > early_above)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def segment(folder, header, netlist, vdd, victim, aggressors, code, trims, clock_bias, bias):
    ngspice.run(folder, lane.lane_deck(header, netlist, victim, aggressors, code, trims, clock_bias,
                                       bias, title=f"edge votes at code {code}"))
    columns = ngspice.read_columns(folder / "wave.txt", lane.SAVED)
    _, data, edge = lane.received(columns, vdd, lane.HOLD + lane.PREAMBLE * lane.UI, WORDS)
    return data, edge


def main(environment):
    folder = pathlib.Path(environment["dir"])
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]
    victim, aggressors = lane.patterns(SENT)
    if not CASE.is_file():
        raise ValueError(f"lane parameters {CASE.relative_to(ROOT)} are missing")

    parameters = load(CASE)
    with lane.step("training", "edge_votes"):
        code, trims, _ = lane.train(parameters, folder / "training", victim, aggressors)
    codes = {"below": (code - APART) % CODES, "above": (code + APART) % CODES}

    with lane.step("segments", "edge_votes"):
        bias = lane.bias_levels(folder / "bias", header, netlist)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {side: pool.submit(segment, folder / side, header, netlist, vdd, victim, aggressors,
                                      codes[side], trims, parameters.clock_bias, bias) for side in codes}
            streams = {side: job.result() for side, job in jobs.items()}

    counted = {}
    for side, (data, edge) in streams.items():
        counted[side] = rtl_votes(folder / side / "rtl", detector_words(data, edge))
        used = 16 * (len(data) // 16)
        model_early, model_late = votes(data[15:used], edge[15:used - 1])
        print(f"code_{side} = {codes[side]}")
        print(f"early_{side} = {counted[side][0]}")
        print(f"late_{side} = {counted[side][1]}")
        print(f"python_early_{side} = {model_early}")
        print(f"python_late_{side} = {model_late}")
    print(f"lock_code = {code}")
    print(f"toward_lock = {toward_lock(counted['below'], counted['above'])}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")


if __name__ == "__main__":
    lane.run_command(main, "edge_votes", (OSError, subprocess.SubprocessError))
