#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bringup.py    Lane at tt with behavioural stand-ins swapped in
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

HEADER = """* tt
.lib {kit}/sky130.lib.spice tt
.temp 27
.param vdd=1.8
"""


def blocks(text):
    """Subcircuits of a SPICE file by name."""
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        found[match.group(1).lower()] = match.group(0)
    return found


def netlist(cells, standins):
    replacements = blocks((ROOT / "tests/standins/standins.spice").read_text())
    parts = []
    for cell in cells:
        if cell in standins:
            parts.append(replacements[cell])
        else:
            parts.append((ROOT / f"spice/{cell}.spice").read_text())
    return "\n".join(parts)


def library_cells():
    text = (ROOT / "signoff/tabrec.toml").read_text()
    listing = re.search(r"cells\s*=\s*\[(.*?)\]", text, re.S).group(1)
    return re.findall(r'"([^"]+)"', listing)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standins", default="", help="cells to replace, comma-separated")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args()

    standins = [name for name in arguments.standins.split(",") if name]
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(HEADER.format(kit=KIT))
    (folder / "cells.spice").write_text(netlist(library_cells(), standins))

    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt",
                       SIGNOFF_VDD="1.8", SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches/lane.py")], cwd=ROOT,
                            env=environment)
    sys.exit(result.returncode)


if __name__ == "__main__":
    main()
