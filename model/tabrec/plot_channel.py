#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py    Generates doc/plots/channel_loss.png from an ngspice sweep
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from tabrec.channel import loss_db, read_columns, run_ngspice  # noqa: E402

# Schematic at tt (27 C), pads held at 0.9 V as in bench channel
DECK = """input network and trace sweep
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {root}/benches/fixtures/network.spice
.include {root}/spice/esd_pad.spice

vdd   vdd  0 1.8
vbias bias 0 0.9

i1 0 j1 dc 0 ac 0
i2 0 j2 dc 0 ac 1
i3 0 j3 dc 0 ac 0

xnetwork j1 j2 j3 pad1 pad2 pad3 0 network

xpad1 pad1 vdd 0 esd_pad
xpad2 pad2 vdd 0 esd_pad
xpad3 pad3 vdd 0 esd_pad

rload1 pad1 bias 1k
rload2 pad2 bias 1k
rload3 pad3 bias 1k

vsource source 0 dc 0 ac 2
rsource source in2 50

xtrace in1 in2 in3 out1 out2 out3 0 package_trace

rin1  in1  0 50
rin3  in3  0 50
rout1 out1 0 50
rout2 out2 0 50
rout3 out3 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 10meg 20g
let photo = mag((v(pad2) - v(bias))/1k)
let trace = mag(v(out2))
wrdata curves.txt photo trace
.endc
.end
"""


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")

    folder = ROOT / "build" / "plots" / "channel"
    run_ngspice(DECK.format(pdk=pdk, root=ROOT), folder)
    freq, photo, trace = read_columns(folder / "curves.txt", 3)

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.semilogx(freq / 1e9, -loss_db(photo), label="photocurrent into 1 kOhm, through photodiode, bond, trace and pad")
    axis.semilogx(freq / 1e9, -loss_db(trace), label="3 mm trace alone, S21 in 50 Ohm")
    axis.axvline(1.0, color="grey", linestyle=":")
    at_1g = {name: float(np.interp(9.0, np.log10(freq), -loss_db(gain))) for name, gain in (("photo", photo), ("trace", trace))}
    axis.annotate(f"{at_1g['photo']:.2f} dB at 1 GHz", (1.0, at_1g["photo"]), xytext=(1.3, at_1g["photo"] + 2))
    axis.annotate(f"{at_1g['trace']:.3f} dB at 1 GHz", (1.0, at_1g["trace"]), xytext=(1.3, at_1g["trace"] - 2.5))
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Tabrec input network, schematic at tt")
    axis.set_ylim(-30, 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()

    output = ROOT / "doc" / "plots" / "channel_loss.png"
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(output)


if __name__ == "__main__":
    main()
