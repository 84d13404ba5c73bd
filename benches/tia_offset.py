#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tia_offset.py    TIA input offset and cascode bias from the ramps
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

LEVELS   = (0, 20, 100)          # mean photocurrent, uA
SPAN     = 200.0                 # net input current searched either way, uA
NO_ZERO  = 1000.0                # uA, fails the row where no zero lies in the span
COLUMNS  = ["v(search)", "v(outp)", "v(outn)", "v(xtia.cascode_bias)"]


class RampError(ValueError):
    pass


def read_ramp(path):
    """Columns of one wrdata file of the deck, time first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RampError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RampError(f"{path} is garbled: {error}") from None
    if header[1:] != COLUMNS or data.shape[1] != len(COLUMNS) + 1 or data.shape[0] < 3:
        raise RampError(f"{path} does not hold the columns {COLUMNS}")
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path} holds values that are not finite")
    return {name: data[:, k] for k, name in enumerate(["time"] + COLUMNS)}


def zero_crossing(current, difference):
    """Current where `difference` passes through zero, the crossing nearest
    zero current where there are several, or None where it keeps its sign."""
    current = np.asarray(current, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if current.ndim != 1 or current.shape != difference.shape or current.size < 2:
        raise RampError("a crossing needs two equal arrays of two points or more")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(difference)):
        raise RampError("a crossing needs finite values")
    steps = np.diff(current)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise RampError("the current is not strictly monotonic")

    found = list(current[difference == 0])
    left, right = difference[:-1], difference[1:]
    for k in np.nonzero(left * right < 0)[0]:
        share = left[k] / (left[k] - right[k])
        found.append(current[k] + share * (current[k + 1] - current[k]))
    if not found:
        return None
    return float(min(found, key=lambda value: (abs(value), value)))


def rising_leg(search):
    """Indices of the ramp's rising leg, from its lowest point to the end,
    with repeated points left out."""
    search = np.asarray(search, dtype=float)
    start = int(np.argmin(search))
    keep = [start]
    for k in range(start + 1, search.size):
        if search[k] < search[keep[-1]]:
            raise RampError("the search current falls on its rising leg")
        if search[k] > search[keep[-1]]:
            keep.append(k)
    leg = np.array(keep)
    if search[leg[0]] > -0.99 * SPAN or search[leg[-1]] < 0.99 * SPAN:
        raise RampError(f"the rising leg does not span +-{SPAN:g} uA")
    return leg


def offset_figures(columns):
    """Input offset in uA, the net input current at which the differential
    output crosses zero, and the cascode bias in V at zero net current."""
    leg = rising_leg(columns["v(search)"])
    current = columns["v(search)"][leg]
    difference = (columns["v(outp)"] - columns["v(outn)"])[leg]
    crossing = zero_crossing(current, difference)
    offset = NO_ZERO if crossing is None else crossing
    cascode = float(np.interp(0.0, current, columns["v(xtia.cascode_bias)"][leg]))
    return offset, cascode


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RampError("SIGNOFF_DIR is not set")
    for level in LEVELS:
        offset, cascode = offset_figures(read_ramp(pathlib.Path(folder) / f"tia_ramp_{level}"))
        print(f"tia_offset_ua_{level} = {offset:.4f}")
        print(f"cascode_bias_v_{level} = {cascode:.4f}")


if __name__ == "__main__":
    try:
        main()
    except RampError as error:
        print(f"tia_offset: {error}", file=sys.stderr)
        sys.exit(1)
