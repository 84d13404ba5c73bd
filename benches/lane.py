#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py    Whole lane on transistors with both aggressors
# ------------------------------------------------------------------------------

import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "model"))

from tabrec import ngspice                                       # noqa: E402
from tabrec.eye import eye_height, resample                      # noqa: E402
from tabrec.lanebits import crossings, energy_per_bit, sample_words, serial_bits, votes  # noqa: E402
from tabrec.pi_code import code_lines                            # noqa: E402
from tabrec.prbs import align, photocurrent_pwl, prbs, pwl_text  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

UI           = 500e-12
BIT_RATE     = 2e9
HOLD         = 5e-9          # photocurrent at its mean, so the offset loop starts settled
RAMP         = 80e-12        # photocurrent edge, 0 to 100 %
LOW, HIGH    = 0.0, 40e-6    # 40 uA pp
PULSE_LOW    = 18e-6         # linear-range pulse, 4 uA pp about the mean
PULSE_HIGH   = 22e-6
PREAMBLE     = 24
COMPARED     = 254
TAIL         = 10            # last bits, still in the demux pipeline at the end
STEP         = 10e-12        # saved waveform step
APERTURE     = 20e-12        # comparator sampling instant after its clock crosses vdd/2
CLOCK_LOAD   = "40f"         # two sampler clock inputs and the demultiplexer flip-flops

DATA = [f"d{k}" for k in range(8)]
EDGE = [f"e{k}" for k in range(8)]

LEVELS = ["spice/front.spice", "spice/demux14.spice", "spice/div4.spice", "spice/lane.spice"]
FIXTURES = ["benches/fixtures/network.spice", "benches/fixtures/clocks.spice",
            "benches/fixtures/aggressor.spice"]


def includes():
    return [str(ROOT / path) for path in LEVELS + FIXTURES]


def corner():
    environment = {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                   for key in ("dir", "header", "netlist", "corner", "vdd")}
    missing = [key for key, value in environment.items() if not value]
    if missing:
        raise SystemExit(f"lane: SIGNOFF_ settings missing: {missing}")
    environment["vdd"] = float(environment["vdd"])
    return environment


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

TRIMS = [f"trim_{stream}_{bit}" for stream in ("d0", "e90", "d180", "e270") for bit in range(6)]


def static_controls():
    """Supplies, trims at zero and the lane in its data mode."""
    text = ["vdd    vdd    0 {vdd}", "vbench vbench 0 {vdd}"]
    text += [f"v{name} {name} 0 0" for name in TRIMS]
    text += ["vla_en la_en 0 {vdd}", "vhold hold 0 0", "vcal cal 0 0", "vcalb calb 0 {vdd}"]
    return "\n".join(text)


def lane_instance(code):
    """The victim lane with its code lines as DC bench sources."""
    signi, signq, segments = code_lines(code)
    names = ["signi", "signq"] + [f"w{k}" for k in range(1, 17)]
    text = [static_controls(), "* code lines"]
    for name, level in zip(names, [signi, signq] + list(segments)):
        text.append(f"v{name} {name} 0 {'{vdd}' if level else 0}")

    outputs = " ".join(DATA + EDGE)
    text += ["* victim lane",
             "xlane pad2 iref ckip ckin ckqp ckqn signi signq",
             "+ " + " ".join(names[2:]),
             "+ " + " ".join(TRIMS),
             "+ la_en hold cal calb",
             f"+ {outputs} clk250 clk125 railed vdd 0 lane",
             "iref vbench iref 50u"]
    for name in outputs.split() + ["clk250", "clk125"]:
        text.append(f"cw_{name} {name} 0 5f")
    return "\n".join(text)


def sources(victim):
    """Supplies, photocurrents, network, aggressors and bench clocks."""
    aggressor_one = prbs(9, len(victim), seed=0x1A5)
    aggressor_two = prbs(11, len(victim), seed=0x5C3)

    text = ["xnet j1 j2 j3 pad1 pad2 pad3 0 network"]
    for node, bits in (("j1", aggressor_one), ("j2", victim), ("j3", aggressor_two)):
        corners = photocurrent_pwl(bits, UI, LOW, HIGH, HOLD, RAMP)
        text.append(pwl_text(corners, f"iph_{node}", "0", node))
    text += ["xagg1 pad1 iref1 vbench 0 aggressor", "iref1 vbench iref1 50u",
             "xagg3 pad3 iref3 vbench 0 aggressor", "iref3 vbench iref3 50u",
             "xclocks ckip ckin ckqp ckqn vbench bench_clocks"]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Linear pulse response of the front end
# ------------------------------------------------------------------------------

PULSE_BITS = [0] * 8 + [1] + [0] * 11


def pulse_deck(header, netlist, bits):
    """Victim front end, samplers on bench clocks, one 4 uA pp pattern and quiet
    aggressors. The clock path and demultiplexers do not change the pulse."""
    trims = " ".join(TRIMS)
    body = [static_controls(),
            "xnet j1 j2 j3 pad1 pad2 pad3 0 network",
            "xagg1 pad1 iref1 vbench 0 aggressor", "iref1 vbench iref1 50u",
            "xagg3 pad3 iref3 vbench 0 aggressor", "iref3 vbench iref3 50u",
            "iph_j1 0 j1 20u", "iph_j3 0 j3 20u",
            pwl_text(photocurrent_pwl(bits, UI, PULSE_LOW, PULSE_HIGH, HOLD, RAMP), "iph_j2", "0", "j2"),
            f"xfront pad2 iref ck0 ck90 ck180 ck270 {trims}",
            "+ la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd 0 front",
            "iref vbench iref 50u", "rpi ib_pi 0 10k"]
    for phase in (0, 90, 180, 270):
        delay = CLOCK_START + phase / 360 * 1e-9
        body += [f"vck{phase} src{phase} 0 pulse(0 {{vdd}} {delay - 20e-12:.4e} 40p 40p 460p 1n)",
                 f"rck{phase} src{phase} ck{phase} 100"]
    stop = HOLD + len(bits) * UI
    body += [".option klu abstol=1e-9 reltol=2e-3", f".tran 20p {stop:.4e}",
             ".save v(xfront.slp) v(xfront.sln)",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata wave.txt v(xfront.slp) v(xfront.sln)", ".endc"]
    return ngspice.deck_text("lane pulse", header, netlist, "\n".join(body), includes())


def pulse_response(folder, header, netlist):
    """Slicer-input response to one bit, less the response to none."""
    waves = []
    for name, bits in (("pulse", PULSE_BITS), ("flat", [0] * len(PULSE_BITS))):
        ngspice.run(folder / name, pulse_deck(header, netlist, bits))
        columns = ngspice.read_columns(folder / name / "wave.txt", ["v(xfront.slp)", "v(xfront.sln)"])
        times, values = resample(columns["time"], columns["v(xfront.slp)"] - columns["v(xfront.sln)"], STEP)
        waves.append((times, values))
    (times, pulse), (_, flat) = waves
    size = min(pulse.size, flat.size)
    return times[:size], pulse[:size] - flat[:size]


def pulse_centre(times, response):
    """Midpoint of the pulse's half-height crossings after the start of the
    pulsed bit. The limiting LA centres the large-signal eye there, not at the
    linear peak."""
    start = HOLD + PULSE_BITS.index(1) * UI
    peak = int(np.argmax(response))
    half = 0.5 * response[peak]
    if half <= 0:
        raise ValueError("the pulse response has no positive peak")

    rising = crossings(times[:peak + 1], response[:peak + 1], half)
    falling = crossings(times[peak:], response[peak:], half, rising=False)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the pulse does not cross half its height on both sides")
    centre = 0.5 * (rising[-1] + falling[0]) - start
    if not 0 < centre < 4 * UI:
        raise ValueError(f"pulse centre at {centre:.3e} s is no response to the pulsed bit")
    return centre


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def choose_code(sampling, target):
    """Code whose D0 sampling instant lies closest to target, modulo one UI."""
    best, distance = None, None
    for code, instant in sampling.items():
        offset = (instant - target) % UI
        offset = min(offset, UI - offset)
        if distance is None or offset < distance:
            best, distance = code, offset
    if best is None:
        raise ValueError("no sampling phases to choose from")
    return best, distance


# ------------------------------------------------------------------------------
# Whole lane
# ------------------------------------------------------------------------------

SAVED = (["v(xlane.xfront.slp)", "v(xlane.xfront.sln)", "v(clk250)", "i(vdd)"]
         + [f"v({name})" for name in DATA + EDGE])


def lane_deck(header, netlist, victim, code):
    stop = HOLD + len(victim) * UI
    body = [sources(victim), lane_instance(code),
            ".option klu abstol=1e-9 reltol=2e-3", f".tran 20p {stop:.4e}",
            ".save " + " ".join(SAVED),
            ".control", "run",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata wave.txt " + " ".join(SAVED), ".endc"]
    return ngspice.deck_text("lane", header, netlist, "\n".join(body), includes())


def received(columns, vdd, start, stop):
    """Data and edge streams in time order from the demultiplexer words."""
    lines = [columns[f"v({name})"] for name in DATA + EDGE]
    _, words = sample_words(columns["time"], lines, columns["v(clk250)"], vdd, start, stop)
    data = serial_bits(words, list(range(8)))
    edge = serial_bits(words, list(range(8, 16)))
    return data, edge


def judge(columns, victim, vdd):
    """Errors, eye, energy and votes of one lane run."""
    start, stop = HOLD + PREAMBLE * UI, columns["time"][-1]
    data, edge = received(columns, vdd, start, stop)
    shift, errors = align(data, victim)

    first = PREAMBLE
    count = min(COMPARED, int((stop - HOLD) / UI) - first - 4)
    bits = victim[first:first + count]
    times, values = resample(columns["time"], columns["v(xlane.xfront.slp)"] - columns["v(xlane.xfront.sln)"], STEP)
    height, centre = eye_height(times, values, bits, HOLD + first * UI, UI, 0.55, (0, 3 * UI), STEP)

    early, late = votes(data, edge[:len(data) - 1])
    energy = energy_per_bit(columns["time"], -columns["i(vdd)"], vdd, start, stop, BIT_RATE)
    return {"errors": errors, "bits": len(data), "eye_mv": 1e3 * height,
            "eye_centre_ps": 1e12 * centre, "early": early, "late": late,
            "energy_pj_bit": energy, "shift": shift}


# ------------------------------------------------------------------------------
# Sampling phase of every code
# ------------------------------------------------------------------------------

CLOCK_START = 1e-9           # bench I clock rises through zero at 1 ns and every ns after
CODE_HOLD   = 3e-9           # each code held for three clock periods, measured in the last
LINE_EDGE   = 50e-12


def code_line_sources(codes):
    """Code lines stepping through `codes`, one code every CODE_HOLD."""
    names = ["signi", "signq"] + [f"w{k}" for k in range(1, 17)]
    levels = []
    for code in codes:
        signi, signq, segments = code_lines(code)
        levels.append([signi, signq] + list(segments))

    text = []
    for index, name in enumerate(names):
        points = [f"0 {levels[0][index]}"]
        for step in range(1, len(codes)):
            before, after = levels[step - 1][index], levels[step][index]
            if before != after:
                time = CLOCK_START + step * CODE_HOLD
                points += [f"{time - LINE_EDGE / 2:.4e} {before}", f"{time + LINE_EDGE / 2:.4e} {after}"]
        scaled = " ".join(f"{point.split()[0]} {{vdd*{point.split()[1]}}}" for point in points)
        text.append(f"v{name} {name} 0 pwl({scaled})")
    return "\n".join(text)


def clock_deck(header, netlist):
    """Bench clocks through pi and both cml2cmos into the lane's sampler and
    demultiplexer clock loads, every code in turn."""
    codes = list(range(64))
    stop = CLOCK_START + len(codes) * CODE_HOLD
    body = ["vdd vdd 0 {vdd}", "iib vdd ib 50u",
            "xclocks ckip ckin ckqp ckqn vdd bench_clocks",
            code_line_sources(codes),
            "xpi ckip ckin ckqp ckqn signi signq " + " ".join(f"w{k}" for k in range(1, 17)),
            "+ oip oin oqp oqn ib vdd 0 pi",
            "xcki oip oin ck0 ck180 vdd 0 cml2cmos",
            "xckq oqp oqn ck90 ck270 vdd 0 cml2cmos"]
    for phase in ("ck0", "ck90", "ck180", "ck270"):
        body += [f"cw_{phase} {phase} 0 15f", f"cload_{phase} {phase} 0 {CLOCK_LOAD}"]
    body += [".option klu", f".tran 20p {stop:.4e}", ".save v(ck0) v(ckip) v(ckin)",
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata clock.txt v(ck0) v(ckip) v(ckin)", ".endc"]
    return ngspice.deck_text("clock path", header, netlist, "\n".join(body), includes())


def code_phases(times, sampler, bench, vdd):
    """Delay of ck0's first rising crossing after 1.75 ns into each code after the
    bench I clock's last rising crossing before it, in seconds. The window starts
    off the clock grid, so an edge never falls on its boundary."""
    edges = crossings(times, sampler, 0.5 * vdd)
    references = crossings(times, bench, 0.0)

    table = {}
    for code in range(64):
        start = CLOCK_START + code * CODE_HOLD + 1.75e-9
        edge = edges[edges >= start]
        if edge.size == 0 or edge[0] >= start + 1e-9:
            raise ValueError(f"code {code}: no ck0 rising edge within a period of {start:.3e} s")
        reference = references[references <= edge[0]]
        if reference.size == 0:
            raise ValueError(f"code {code}: no bench clock edge before ck0")
        table[code] = (edge[0] - reference[-1]) % 1e-9
    return table


def phase_table(folder, header, netlist, vdd):
    """ck0's delay after the bench I clock for every code, through the real
    clock path and loads."""
    ngspice.run(folder, clock_deck(header, netlist))
    columns = ngspice.read_columns(folder / "clock.txt", ["v(ck0)", "v(ckip)", "v(ckin)"])
    return code_phases(columns["time"], columns["v(ck0)"], columns["v(ckip)"] - columns["v(ckin)"], vdd)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(environment):
    folder = pathlib.Path(environment["dir"])
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]

    sampling = phase_table(folder / "clock", header, netlist, vdd)
    times, response = pulse_response(folder, header, netlist)
    centre = pulse_centre(times, response)
    code, distance = choose_code({code: CLOCK_START + instant + APERTURE for code, instant in sampling.items()},
                                 HOLD + centre)

    victim = prbs(7, PREAMBLE + COMPARED + TAIL)
    ngspice.run(folder / "lane", lane_deck(header, netlist, victim, code))
    columns = ngspice.read_columns(folder / "lane" / "wave.txt", SAVED)
    result = judge(columns, victim, vdd)

    print(f"code = {code}")
    print(f"code_distance_ps = {1e12 * distance:.2f}")
    print(f"pulse_centre_ps = {1e12 * centre:.2f}")
    print(f"pulse_height_mv = {1e3 * response.max():.3f}")
    for name in ("errors", "bits", "eye_mv", "eye_centre_ps", "early", "late", "energy_pj_bit"):
        print(f"{name} = {result[name]:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


def model(environment):
    from tabrec.characterise import run_model
    folder = pathlib.Path(environment["dir"])
    _, figures = run_model(folder / "model", environment["header"], environment["netlist"],
                           environment["vdd"], environment["corner"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in ("model", "lane"):
        raise SystemExit(f"lane: unknown mode {mode!r}, use model or lane")
    try:
        (model if mode == "model" else main)(corner())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
