#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tia_loop.py    TIA loop broken at the feedback transistor's gate
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from tabrec import ngspice                                       # noqa: E402
from tabrec.loop import LoopError, analyse                       # noqa: E402

FIXTURES = ["benches/fixtures/network.spice", "spice/front.spice",
            "benches/fixtures/front_ends.spice"]
VICTIM     = "xfront2"
NEIGHBOURS = ["xfront1", "xfront3"]
SAVED      = ["loop_re", "loop_im", "zero_re", "zero_im"]


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist rewrite
# ------------------------------------------------------------------------------

def statements(lines):
    """First and last line index of each statement, joining + continuations."""
    spans = []
    for index, line in enumerate(lines):
        if line.startswith("+") and spans:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return spans


def nfet(statement):
    """Name, drain, gate, source, body, model and parameters of a four-terminal
    nfet instance, or None."""
    text = " ".join(line.split("$")[0].lstrip("+") for line in statement.splitlines())
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    named = [word for word in words if "=" not in word]
    if len(named) != 6 or "nfet" not in named[5].lower():
        return None
    return named[:6] + [" ".join(word for word in words if "=" in word)]


def is_feedback(device):
    _, drain, gate, source, _, _, _ = [word.lower() for word in device]
    return gate == "feedback" and sorted([drain, source]) == ["in", "vss"]


def broken_tia(text):
    """The netlist with each feedback device of `.subckt tia` on gate loop_gate,
    and a copy of it on gate loop_load with `in` replaced by loop_in, a copy of
    v(in). Returns the text and the number of devices moved."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(r"\.subckt\s+tia\s", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"the netlist holds {len(starts)} .subckt tia, not one")
    ends = [k for k in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[k], re.I)]
    if not ends or lines[ends[0]].lower().split()[1:2] not in ([], ["tia"]):
        raise NetlistError(".subckt tia has no .ends of its own")
    first, last = starts[0] + 1, ends[0]

    body, moved = [], 0
    for begin, end in statements(lines[first:last]):
        statement = "\n".join(lines[first + begin:first + end + 1])
        device = nfet(statement)
        if device is None or not is_feedback(device):
            body.append(statement)
            continue
        name, drain, _, source, bulk, model, parameters = device
        copy = ["loop_in" if node.lower() == "in" else node for node in (drain, source)]
        body.append(f"{name} {drain} loop_gate {source} {bulk} {model} {parameters}")
        body.append(f"{name}_load {copy[0]} loop_load {copy[1]} {bulk} {model} {parameters}")
        moved += 1
    if moved == 0:
        raise NetlistError("no nfet in .subckt tia has gate feedback with in and vss on its other terminals")

    for statement in body:
        device = nfet(statement)
        if device and device[2].lower() == "feedback" and "in" in (device[1].lower(), device[3].lower()):
            raise NetlistError(f"{device[0]} still closes the loop from feedback into in")

    body.append("eloop_in loop_in vss in vss 1")
    return "\n".join(lines[:first] + body + lines[last:]) + "\n", moved


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def probes():
    """The victim's gate driven, its copies on its zero node, and the
    neighbours' loops closed with their copies off."""
    victim = f"{VICTIM}.xtia"
    lines = ["* Gate held at the operating point, driven through the capacitor",
             "vloop_drive  loop_drive  0  dc 0  ac 1",
             f"cloop_drive  loop_drive  {victim}.loop_gate  1",
             f"lloop_hold   {victim}.loop_gate  {victim}.feedback  1e6",
             f"vloop_load   {victim}.loop_load  {victim}.feedback  0",
             "", "* Neighbours as drawn"]
    for number, front in enumerate(NEIGHBOURS, start=1):
        lines.append(f"vloop_close{number}  {front}.xtia.loop_gate  {front}.xtia.feedback  0")
        lines.append(f"vloop_off{number}    {front}.xtia.loop_load  0  0")
    return "\n".join(lines)


CONTROL = f"""
.options klu

.control
set num_threads=1
option noinit
alter @i2[acmag] = 0
ac dec 50 1e6 20e9

let loop    = -v({VICTIM}.xtia.feedback)/v({VICTIM}.xtia.loop_gate)
let zero    = v({VICTIM}.xtia.feedback)/(v({VICTIM}.tiap) - v({VICTIM}.tian))
let loop_re = real(loop)
let loop_im = imag(loop)
let zero_re = real(zero)
let zero_im = imag(zero)

set wr_singlescale
set wr_vecnames
wrdata loop.txt {" ".join(SAVED)}
.endc
"""


def deck(header, netlist, includes):
    return ngspice.deck_text("tia_loop: TIA loop broken at the feedback gate", header, netlist,
                             probes() + "\n" + CONTROL, includes)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def measure(folder, header, netlist, includes):
    """Figures and notes of the broken loop for the cells in `netlist`."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, moved = broken_tia(pathlib.Path(netlist).read_text())
    broken = folder / "cells_broken.spice"
    broken.write_text(text)
    ngspice.run(folder, deck(header, broken, includes))
    columns = ngspice.read_columns(folder / "loop.txt", SAVED)
    found, notes = analyse(columns["time"], columns["loop_re"] + 1j * columns["loop_im"],
                           columns["zero_re"] + 1j * columns["zero_im"])
    found["moved_devices"] = moved
    return found, notes


def main():
    environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "HEADER", "NETLIST")}
    missing = [key for key, value in environment.items() if not value]
    if missing:
        raise NetlistError(f"SIGNOFF_ settings missing: {missing}")
    found, notes = measure(environment["DIR"], environment["HEADER"], environment["NETLIST"],
                           [str(ROOT / path) for path in FIXTURES])
    for note in notes:
        print(f"note: {note}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, LoopError, NetlistError, OSError) as error:
        print(f"tia_loop: {error}", file=sys.stderr)
        sys.exit(1)
