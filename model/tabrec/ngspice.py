# ------------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs and their data files
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess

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


def run(folder, deck, name="run", timeout=1800):
    """Run one deck in its own folder; any ngspice error fails the run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment, timeout=timeout)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{folder / name}.sp failed: " + "; ".join(failed[:3]))
    return text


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
