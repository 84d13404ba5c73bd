#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py    Generates doc/plots/eye_tt.png from a lane run
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from tabrec.eye import resample  # noqa: E402
from tabrec.ngspice import read_columns  # noqa: E402

UI    = 500e-12
HOLD  = 5e-9
FIRST = 24
STEP  = 2e-12


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="lane folder of a lane run, holding wave.txt")
    parser.add_argument("output")
    parser.add_argument("--title", default="Slicer input, schematic, tt")
    arguments = parser.parse_args()

    names = ["v(xlane.xfront.slp)", "v(xlane.xfront.sln)"]
    with open(pathlib.Path(arguments.run) / "wave.txt") as handle:
        header = handle.readline().split()[1:]
    columns = read_columns(pathlib.Path(arguments.run) / "wave.txt", header)
    times, values = resample(columns["time"], columns[names[0]] - columns[names[1]], STEP)

    start = HOLD + FIRST * UI
    span = int(round(2 * UI / STEP))
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    offset = start
    while offset + 2 * UI < times[-1]:
        index = int(round((offset - times[0]) / STEP))
        axes.plot(np.arange(span) * STEP * 1e12, 1e3 * values[index:index + span],
                  color="tab:blue", linewidth=0.4, alpha=0.4)
        offset += UI
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(arguments.title)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
