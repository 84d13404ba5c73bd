# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs and their data files
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import threading

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def deck_text(title, header, netlist, body, includes=()):
    """Deck with the corner's header, the cells and the levels above."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [body, ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Rerun a deck whose only failures lie in a transient's operating point, each
# retry after the one before failed there too. The direct Newton attempt can
# overflow a poly resistor's voltage term in a high-gain loop, so the first
# retry skips it and keeps ngspice's gmin and source stepping, which reach the
# same point.
RETRIES = [("gmin and source stepping alone", "noopiter"),
           ("source stepping alone", "noopiter gminsteps=0")]

# Line-buffered, so that stderr messages land in order
LAUNCH = ["stdbuf", "-oL", "ngspice", "-b"]


# Error or fatal as a whole word, so that a figure such as error_e90_ps_00
# printed by a deck is no failure
FAILURE = re.compile(r"(error|fatal)\b", re.IGNORECASE)


def failures(text):
    """Indices and text of a log's failure lines."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if (FAILURE.match(line) or "simulation(s) aborted" in line
                or "timestep too small" in line.lower()):
            found.append((index, line))
    return found


def operating_point_lines(text):
    """Indices of the lines between the start of each analysis and its initial
    transient solution. An analysis that prints none has no span."""
    inside, start = set(), None
    for index, line in enumerate(text.splitlines()):
        if line.startswith("Doing analysis at TEMP"):
            start = index
        elif line.startswith("Initial Transient Solution") and start is not None:
            inside.update(range(start, index))
            start = None
    return inside


def in_operating_point(text, failed):
    """True when every failure line lies in a transient's operating point."""
    span = operating_point_lines(text)
    return bool(failed) and all(index in span for index, _ in failed)


def with_options(deck, options):
    """The deck with an .option line before its closing .end."""
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SimulationError("the deck has no .end line for a retry's options")
    lines.insert(ends[-1], f".option {options}")
    return "\n".join(lines) + "\n"


def attempt(folder, deck, name, timeout):
    """One ngspice run: its log, failure lines and CPU seconds."""
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(LAUNCH + [f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)

        # Reap it here, not through Popen, to keep its own CPU time apart from
        # the decks that run beside it
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        if timer.finished.is_set() and process.returncode < 0:
            raise subprocess.TimeoutExpired(LAUNCH + [f"{name}.sp"], timeout)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = failures(text)
    if process.returncode != 0:
        failed.append((-1, f"ngspice exited with {process.returncode}"))
    return text, failed, usage.ru_utime + usage.ru_stime


def run(folder, deck, name="run", timeout=1800, usage=None):
    """Run one deck in its own folder; any ngspice error fails the run. A run
    that failed only in its operating point is rerun with the next of RETRIES,
    with a note on stdout, and its deck and log are kept as NAME.attemptN.
    A dict given as usage gets the CPU seconds of every attempt as cpu_s."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if shutil.which(LAUNCH[0]) is None:
        raise SimulationError(f"{LAUNCH[0]} is not on PATH")

    text, failed, cpu = attempt(folder, deck, name, timeout)
    history = []
    for number, (label, options) in enumerate(RETRIES, start=1):
        if not in_operating_point(text, failed):
            break
        for suffix in ("sp", "log"):
            (folder / f"{name}.{suffix}").replace(folder / f"{name}.attempt{number}.{suffix}")
        history.append(f"attempt {number}: {failed[0][1]}")
        print(f"note: {folder / name}.sp failed in its operating point ({failed[0][1].strip()}), "
              f"rerun with {label} (.option {options})", flush=True)
        text, failed, more = attempt(folder, with_options(deck, options), name, timeout)
        cpu += more
    if usage is not None:
        usage["cpu_s"] = cpu
    if failed:
        lines = history + [line for _, line in failed[:3]]
        raise SimulationError(f"{folder / name}.sp failed: " + "; ".join(lines))
    return text


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def figures(text):
    """Lines `name = number` of a log, as a dict of floats."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        key, value = words[0].strip(), words[1].strip()
        if not key.isidentifier():
            continue
        try:
            found[key] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return found


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if header[1:] != list(names) or data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path} does not hold the columns {names}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: data[:, k] for k, name in enumerate(["time"] + list(names))}
