#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lane.py    Whole lane on transistors with both aggressors
# ------------------------------------------------------------------------------

import contextlib
import importlib.util
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path.cwd()
sys.path.insert(0, str(ROOT / "model"))

from tabrec import ngspice                                       # noqa: E402
from tabrec.characterise import bias_levels, bias_nodeset, loop_start  # noqa: E402
from tabrec.eye import eye_height, smooth_resample               # noqa: E402
from tabrec.lanebits import energy_per_bit, sample_words, sampling_offset, serial_bits, votes  # noqa: E402
from tabrec.pi_code import code_lines                            # noqa: E402
from tabrec.prbs import align, photocurrent_pwl, prbs            # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------

UI           = 500e-12
BIT_RATE     = 2e9
HOLD         = 5e-9          # photocurrent at its mean, so the offset loop starts settled
CLOCK_START  = 1e-9          # bench I clock's first rising zero
RAMP         = 80e-12        # photocurrent edge, 0 to 100 %
LOW, HIGH    = 0.0, 40e-6    # 40 uA pp
PREAMBLE     = 22            # bits before the compare window
WORDS        = 32            # clk250 words compared, 256 bits
EYE_BITS     = 8 * WORDS - 4
STEP         = 10e-12        # saved waveform step
WINDOW       = 0.55          # eye window, UI

# Aggressor bits start this long after the victim's. Neighbouring lanes come
# from other transmitters at any phase, and bit-aligned aggressors put their
# crosstalk where it is smallest. At 175 ps the model's worst phase at tt
# (172.7 ps for both aggressors, model bench) lands on the victim's eye centre.
AGGRESSOR_DELAY = 175e-12

# The first word in the window holds bits sent from 8.8 ns before it at tt, so
# the preamble keeps 2 ns clear of the hold. The clk250 phase is free, so the
# run must hold WORDS edges from any start, and ends with the last.
SENT = PREAMBLE + 8 * WORDS + 1

# Through a spline, the slicer input of a run limited to 30 ps steps reads its
# eye within 0.3 % of a run at 10 ps. Source stepping alone halves the operating
# point's cost at tt but fails at ss_cold, so ngspice keeps its gmin stepping.
SOLVER       = "klu abstol=1e-8 vntol=1e-5 reltol=2e-3"
MAX_STEP     = 30e-12

DATA = [f"d{k}" for k in range(8)]
EDGE = [f"e{k}" for k in range(8)]
SAMPLERS = ("d0", "e90", "d180", "e270")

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


def patterns(count):
    """Victim and both aggressor patterns of every lane deck."""
    return prbs(7, count), (prbs(9, count, seed=0x1A5), prbs(11, count, seed=0x5C3))


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

TRIMS = [f"trim_{stream}_{bit}" for stream in SAMPLERS for bit in range(6)]


def trim_bits(trim):
    """Six-bit two's complement lines of a trim, trim0 first."""
    if isinstance(trim, bool) or not isinstance(trim, (int, np.integer)) or not -32 <= trim <= 31:
        raise ValueError(f"trim {trim!r} is not an integer from -32 to 31")
    return [(int(trim) & 63) >> bit & 1 for bit in range(6)]


def static_controls(trims):
    """Supplies, the four trims and the lane in its data mode."""
    if len(trims) != len(SAMPLERS):
        raise ValueError("four trims needed, D0 E90 D180 E270")
    levels = [level for trim in trims for level in trim_bits(trim)]
    text = ["vdd    vdd    0 {vdd}", "vbench vbench 0 {vdd}"]
    text += [f"v{name} {name} 0 {'{vdd}' if level else 0}" for name, level in zip(TRIMS, levels)]
    text += ["vla_en la_en 0 {vdd}", "vhold hold 0 0", "vcal cal 0 0", "vcalb calb 0 {vdd}"]
    return "\n".join(text)


CODE_LINES = ["signi", "signq"] + [f"w{k}" for k in range(1, 17)]


def code_controls(code, trims):
    """Static controls, trims and the interpolator's code lines as DC bench
    sources."""
    signi, signq, segments = code_lines(code)
    text = [static_controls(trims), "* code lines"]
    for name, level in zip(CODE_LINES, [signi, signq] + list(segments)):
        text.append(f"v{name} {name} 0 {'{vdd}' if level else 0}")
    return text


def lane_instance(code, trims):
    """The victim lane with its code and trim lines as DC bench sources."""
    text = code_controls(code, trims)
    outputs = " ".join(DATA + EDGE)
    text += ["* victim lane",
             "xlane pad2 iref ckip ckin ckqp ckqn signi signq",
             "+ " + " ".join(CODE_LINES[2:]),
             "+ " + " ".join(TRIMS),
             "+ la_en hold cal calb",
             f"+ {outputs} clk250 clk125 railed vdd 0 lane",
             "iref vbench iref 50u"]
    for name in outputs.split() + ["clk250", "clk125"]:
        text.append(f"cw_{name} {name} 0 5f")
    return "\n".join(text)


def current_source(points, name, plus, minus, per_line=4):
    """Behavioural current through (time, current) corners. Unlike a PWL
    source it sets no breakpoint, where the solver would restart its step."""
    pairs = [f"{time:.6e}, {value:.6e}" for time, value in points]
    if len(pairs) < 2:
        raise ValueError(f"{name}: a current source needs two corners")
    lines = [f"b{name} {plus} {minus} i = pwl(time,"]
    for n in range(0, len(pairs), per_line):
        last = n + per_line >= len(pairs)
        lines.append("+ " + ", ".join(pairs[n:n + per_line]) + (")" if last else ","))
    return "\n".join(lines)


def sources(victim, aggressors):
    """Photocurrents, network, aggressor lanes and bench clocks."""
    text = ["xnet j1 j2 j3 pad1 pad2 pad3 0 network"]
    for node, bits, delay in (("j1", aggressors[0], AGGRESSOR_DELAY), ("j2", victim, 0.0),
                              ("j3", aggressors[1], AGGRESSOR_DELAY)):
        corners = photocurrent_pwl(bits, UI, LOW, HIGH, HOLD + delay, RAMP)
        text.append(current_source(corners, f"iph_{node}", "0", node))
    text += ["xagg1 pad1 iref1 vbench 0 aggressor", "iref1 vbench iref1 50u",
             "xagg3 pad3 iref3 vbench 0 aggressor", "iref3 vbench iref3 50u",
             "xclocks ckip ckin ckqp ckqn vbench bench_clocks"]
    return "\n".join(text)


SAVED = (["v(xlane.xfront.slp)", "v(xlane.xfront.sln)", "v(xlane.ck0)", "v(clk250)", "i(vdd)"]
         + [f"v({name})" for name in DATA + EDGE])


def lane_deck(header, netlist, victim, aggressors, code, trims, clock_bias, bias, title="lane"):
    stop = HOLD + len(victim) * UI
    bias_i, bias_q = clock_bias
    body = [sources(victim, aggressors), lane_instance(code, trims),
            "* duty-cycle loops start at their settled bias from the decision bench",
            f".ic v(xlane.xcki.bias)={bias_i:.4f} v(xlane.xckq.bias)={bias_q:.4f}",
            bias_nodeset(["xlane.xfront", "xagg1", "xagg3"], bias),
            loop_start(["xlane.xfront", "xagg1", "xagg3"]),
            f".option {SOLVER}", f".tran 20p {stop:.4e} 0 {MAX_STEP:.4e}",
            ".save " + " ".join(SAVED),
            ".control", "run",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata wave.txt " + " ".join(SAVED), ".endc"]
    return ngspice.deck_text(title, header, netlist, "\n".join(body), includes())


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def received(columns, vdd, start, words=None):
    """Data and edge streams in time order from the demultiplexer words, and
    the clk250 edges that loaded them; `words` keeps the first so many."""
    lines = [columns[f"v({name})"] for name in DATA + EDGE]
    edges, loaded = sample_words(columns["time"], lines, columns["v(clk250)"], vdd, start,
                                 columns["time"][-1])
    if words is not None:
        if len(loaded) < words:
            raise ValueError(f"{len(loaded)} words in the window, {words} needed")
        edges, loaded = edges[:words], loaded[:words]
    data = serial_bits(loaded, list(range(8)))
    edge = serial_bits(loaded, list(range(8, 16)))
    return edges, data, edge


def judge(columns, victim, vdd, delay):
    """Errors, eye, votes, energy and the D0 sampling offset of one lane run;
    D0 decides `delay` after ck0 crosses vdd/2."""
    start = HOLD + PREAMBLE * UI
    edges, data, edge = received(columns, vdd, start, WORDS)
    stop = edges[-1]
    _, errors = align(data, victim)
    early, late = votes(data, edge[:len(data) - 1])

    times, values = smooth_resample(columns["time"],
                                    columns["v(xlane.xfront.slp)"] - columns["v(xlane.xfront.sln)"], STEP)
    bits = victim[PREAMBLE:PREAMBLE + EYE_BITS]
    height, centre = eye_height(times, values, bits, HOLD + PREAMBLE * UI, UI, WINDOW, (0, 3 * UI), STEP)

    offset = sampling_offset(times, values, np.interp(times, columns["time"], columns["v(xlane.ck0)"]),
                             vdd, start, stop, UI, delay)
    energy = energy_per_bit(columns["time"], -columns["i(vdd)"], vdd, start, stop, BIT_RATE)
    return {"errors": errors, "bits": len(data), "eye_mv": 1e3 * height, "eye_centre_ps": 1e12 * centre,
            "sampling_offset_ps": 1e12 * offset, "early": early, "late": late,
            "energy_pj_bit": energy}


def read_log(path):
    if not pathlib.Path(path).is_file():
        raise ValueError(f"{path} is missing")
    return pathlib.Path(path).read_text(errors="replace")


def aperture(log, trim):
    """D0's decision instant after its clock's vdd/2 crossing at the trim
    nearest `trim`, the mean of the rising and falling steps of the decision
    bench (its lines `sampler d0 trim T rising R ps falling F ps`)."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*sampler d0 trim ([-+]?\d+) +rising (\S+) ps +falling (\S+) ps\s*$", line)
        if match:
            rising, falling = float(match.group(2)), float(match.group(3))
            if not (np.isfinite(rising) and np.isfinite(falling)):
                raise ValueError(f"decision bench: D0 aperture at trim {match.group(1)} is not finite")
            found[int(match.group(1))] = 0.5e-12 * (rising + falling)
    if not found:
        raise ValueError("decision bench: no D0 aperture printed")
    nearest = min(found, key=lambda measured: (abs(measured - trim), measured))
    return found[nearest]


def eye_error(model, transistor):
    """Model eye's distance from the transistor eye, % of the latter."""
    if not transistor > 0:
        raise ValueError(f"transistor eye {transistor:.4g} V is closed, so no agreement is defined")
    return 100.0 * abs(model - transistor) / transistor


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def run_command(function, bench, errors=()):
    """Run a bench command at signoff's corner, and exit 1 with its message
    when a simulation or a figure fails."""
    caught = (ngspice.SimulationError, ValueError) + tuple(errors)
    try:
        function(corner())
    except caught as error:
        print(f"{bench}: {error}", file=sys.stderr)
        sys.exit(1)


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


@contextlib.contextmanager
def step(name, bench="lane"):
    begin = cpu_seconds()
    print(f"{bench}: {name} starts", file=sys.stderr, flush=True)
    yield
    print(f"{bench}: {name} done, {cpu_seconds() - begin:.1f} CPU s", file=sys.stderr, flush=True)


def training():
    """train_lane of the logic bench, loaded from its file."""
    path = ROOT / "benches/logic/run.py"
    if not path.is_file():
        raise ValueError(f"the logic's training {path.relative_to(ROOT)} is missing")
    spec = importlib.util.spec_from_file_location("logic_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def train(parameters, folder, victim, aggressors):
    """Code and trims that the RTL holds after training on the model at 0 ppm
    with the deck's bits and time zero."""
    logic = training()
    try:
        found = logic.train_lane(parameters, folder, victim, list(aggressors), CLOCK_START - HOLD,
                                 AGGRESSOR_DELAY)
    except logic.BenchError as error:
        raise ValueError(f"training: {error}") from None
    if not found.get("locked"):
        raise ValueError(f"training did not lock in {found.get('words')} words, see {folder}")
    code, trims = found["code"], found["trims"]
    code_lines(code)
    for trim in trims:
        trim_bits(trim)
    return code, list(trims), found["words"]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main(environment):
    from tabrec.characterise import run_model
    from tabrec.pda import deck_eye

    folder = pathlib.Path(environment["dir"])
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]
    victim, aggressors = patterns(SENT)

    with step("model part"):
        parameters, _ = run_model(folder / "model", header, netlist, vdd, environment["corner"])
        decision_log = read_log(folder / "model" / "decision" / "run.log")

    with step("training"):
        code, trims, words = train(parameters, folder / "training", victim, aggressors)

    with step("transistor deck"):
        bias = bias_levels(folder / "bias", header, netlist)
        ngspice.run(folder / "lane", lane_deck(header, netlist, victim, aggressors, code, trims,
                                                   parameters.clock_bias, bias))
        columns = ngspice.read_columns(folder / "lane" / "wave.txt", SAVED)
        delay = aperture(decision_log, trims[0])
        result = judge(columns, victim, vdd, delay)
        result["aperture_ps"] = 1e12 * delay

    model_eye, model_centre = deck_eye(parameters, victim, aggressors, PREAMBLE * UI, EYE_BITS, WINDOW,
                                       aggressor_delay=AGGRESSOR_DELAY)
    result["model_eye_mv"] = 1e3 * model_eye
    result["model_eye_centre_ps"] = 1e12 * model_centre
    result["eye_error_pct"] = eye_error(model_eye, 1e-3 * result["eye_mv"])

    for name in ("errors", "bits", "eye_mv", "model_eye_mv", "eye_error_pct", "eye_centre_ps",
                 "model_eye_centre_ps", "sampling_offset_ps", "aperture_ps", "early", "late",
                 "energy_pj_bit"):
        print(f"{name} = {result[name]:.6g}")
    print(f"code = {code}")
    for stream, trim in zip(SAMPLERS, trims):
        print(f"trim_{stream} = {trim}")
    print(f"training_words = {words}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def model(environment):
    from tabrec.characterise import run_model
    folder = pathlib.Path(environment["dir"])
    _, figures = run_model(folder / "model", environment["header"], environment["netlist"],
                           environment["vdd"], environment["corner"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    if mode not in ("model", "lane"):
        raise SystemExit(f"lane: unknown mode {mode!r}, use model or lane")
    run_command(model if mode == "model" else main, "lane")
