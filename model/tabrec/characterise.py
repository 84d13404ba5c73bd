# ------------------------------------------------------------------------------
# characterise.py    Corner's deck runs and the model's figures
# ------------------------------------------------------------------------------

import concurrent.futures
import pathlib
import re

import numpy as np

from tabrec import ngspice
from tabrec.budget import ASSUMED_NOISE, figures
from tabrec.eye import resample
from tabrec.parameters import CODES, LaneParameters, check
from tabrec.pda import dc_level
from tabrec.prbs import pwl_text
from tabrec.steps import note, step

ROOT = pathlib.Path(__file__).resolve().parents[2]

UI          = 500e-12
STEP        = 5e-12          # pulse table
HOLD        = 1e-9           # photocurrents at their mean before the first bit
RAMP        = 80e-12         # photocurrent edge, 0 to 100 %
MEAN        = 20e-6
FULL        = 40e-6          # 40 uA pp, the specification's level
SMALL       = 4e-6           # linear-range bit above the mean (design review R1)
SPAN        = 16             # UI of response kept for each pulse

# The step limit alone sets the pulse run's time points, which reltol 1e-3
# leaves as they are. Against 10 ps, a 15 ps limit moves the half eye width
# by 0.5 ps at ss_hot and a 20 ps limit by 1.5 ps.
PULSE_STEP  = 15e-12         # largest step of the pulse run
SWEEP_STEP  = 20e-12         # largest step of the LA sweep
WORKERS     = 2

# Assumed values, not measured by the model bench
JITTER        = 3e-12        # rms random jitter of the specification
TRIM_STEP     = 2e-3         # StrongARM trim step, design target
SAMPLER_NOISE = 0.5e-3       # StrongARM input noise
RAILED_US     = 7.5          # lit start at 20 uA, railed high, dcoc bench at tt (design review L8)
SETTLE_US     = 16.2         # dark start within 5 mV, dcoc bench at tt

LEVELS   = ["spice/front.spice", "benches/fixtures/network.spice", "benches/fixtures/aggressor.spice"]
DECISION = ROOT / "benches/pi_decision.sp"

TRIMS = [f"trim_{stream}_{bit}" for stream in ("d0", "e90", "d180", "e270") for bit in range(6)]
SLICER = ["v(xfront.slp)", "v(xfront.sln)"]


# ------------------------------------------------------------------------------
# Front-end decks
# ------------------------------------------------------------------------------

# With the beta multipliers in, the lane deck's operating point at ss_hot
# failed gmin and source stepping, and ngspice fell back to its transient
# operating point, which ran past 11 CPU minutes. A nodeset at the bias's own
# levels cures it and one 30 mV off does not, so the levels come from an
# operating point of the bias alone at the corner, with the TIA's terminations
# as its loads.
BIAS_NODES = ["ngate", "pgate", "rsource", "start"]


def bias_levels(folder, header, netlist):
    """Operating levels of the constant-gm bias's inner nodes, in V."""
    body = ["vdd vdd 0 {vdd}", "xbias ib izero vdd 0 gm_bias",
            "xib_load ib ib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 m=2",
            "xizero_load izero izero 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4",
            ".control", "op"]
    body += [f"let {node}_v = v(xbias.{node})" for node in BIAS_NODES]
    body += [f'echo "{node}_v = $&{node}_v"' for node in BIAS_NODES]
    body += [".endc"]
    log = ngspice.run(folder, ngspice.deck_text("constant-gm bias levels", header, netlist,
                                                "\n".join(body)))
    found = ngspice.figures(log)
    missing = [node for node in BIAS_NODES if f"{node}_v" not in found]
    if missing:
        raise ValueError(f"bias levels: no level printed for {', '.join(missing)}")
    levels = {node: found[f"{node}_v"] for node in BIAS_NODES}
    if not 0.1 < levels["ngate"] - levels["rsource"] < 1.5:
        raise ValueError(f"bias levels: the bias is off (ngate {levels['ngate']:.3f} V)")
    return levels


def bias_nodeset(fronts, levels):
    """.nodeset of the constant-gm bias in each front named."""
    pairs = [f"v({front}.xgm_bias.{node})={levels[node]:.4f}" for front in fronts
             for node in BIAS_NODES]
    return ".nodeset " + " ".join(pairs)


# The offset loop's current comparators swing rail to rail, and gmin and source
# stepping could not settle them in the lane deck at ss_hot, where ngspice fell
# back to its transient operating point for 14 minutes. The decks hold them at
# the quiet levels that a settled loop keeps, and start the solver with the
# integrator near the middle of its band.
QUIET_NODES = {"upnode": "0", "upoff": "{vdd}", "dnnode": "{vdd}", "dnon": "0"}
LOOP_START  = 0.7


def loop_start(fronts):
    """.ic of the offset loop's comparators at their quiet levels and a
    .nodeset of its integrator, in each front named."""
    quiet = [f"v({front}.xdcoc.{node})={level}" for front in fronts
             for node, level in QUIET_NODES.items()]
    start = [f"v({front}.xdcoc.vcap)={LOOP_START:.2f}" for front in fronts]
    return ".ic " + " ".join(quiet) + "\n.nodeset " + " ".join(start)


def front_deck(title, header, netlist, sources, stop, largest_step, bias):
    """Victim front end between both aggressors. The samplers stay in reset,
    because a clocked sampler kicks back by its own decision, which no linear
    pulse can hold."""
    body = ["vdd    vdd    0 {vdd}", "vbench vbench 0 {vdd}"]
    body += [f"v{name} {name} 0 0" for name in TRIMS]
    body += ["vla_en la_en 0 {vdd}", "vhold hold 0 0", "vcal cal 0 0", "vcalb calb 0 {vdd}",
             "vck ck 0 0",
             "xnet j1 j2 j3 pad1 pad2 pad3 0 network",
             "xagg1 pad1 iref1 vbench 0 aggressor", "iref1 vbench iref1 50u",
             "xagg3 pad3 iref3 vbench 0 aggressor", "iref3 vbench iref3 50u",
             sources,
             "xfront pad2 iref ck ck ck ck " + " ".join(TRIMS),
             "+ la_en hold cal calb sd0 se90 sd180 se270 railed ib_pi vdd 0 front",
             "iref vbench iref 50u", "rpi ib_pi 0 10k",
             bias_nodeset(["xfront", "xagg1", "xagg3"], bias),
             loop_start(["xfront", "xagg1", "xagg3"]),
             ".option klu abstol=1e-10 reltol=1e-4",
             f".tran {largest_step:.3e} {stop:.4e} 0 {largest_step:.3e}",
             ".save " + " ".join(SLICER),
             ".control", "run", "set wr_singlescale", "set wr_vecnames",
             "wrdata wave.txt " + " ".join(SLICER), ".endc"]
    includes = [str(ROOT / path) for path in LEVELS]
    return ngspice.deck_text(title, header, netlist, "\n".join(body), includes)


# One bit on each photodiode in turn, the victim's last, so that a slow tail
# of its response falls on no other window. Each source sits at the mean,
# the operating point, so the response needs no flat run to subtract.
PULSED = {"aggressor1": ("j1", 0), "aggressor3": ("j3", SPAN), "victim": ("j2", 2 * SPAN)}
PULSE_STOP = HOLD + 3 * SPAN * UI


def pulse_sources():
    text = []
    for node, index in sorted(PULSED.values()):
        start = HOLD + index * UI
        corners = [(0.0, MEAN), (start - 0.5 * RAMP, MEAN), (start + 0.5 * RAMP, MEAN + SMALL),
                   (start + UI - 0.5 * RAMP, MEAN + SMALL), (start + UI + 0.5 * RAMP, MEAN),
                   (PULSE_STOP, MEAN)]
        text.append(pwl_text(corners, f"iph_{node}", "0", node))
    return "\n".join(text)


# Victim photocurrent for the LA curve: mean, down, up through both limits,
# down again. The ramps are slow against the chain, and the linear level is
# taken from the pulse, so the LA's lag drops out.
SWEEP = [(0.0, MEAN), (1e-9, MEAN), (2.5e-9, MEAN - FULL), (3.5e-9, MEAN - FULL),
         (9.5e-9, MEAN + FULL), (10.5e-9, MEAN + FULL), (16.5e-9, MEAN - FULL)]
LEGS  = [(4.5e-9, 9.5e-9), (11.5e-9, 16.5e-9)]


def sweep_sources():
    quiet = [f"iph_{node} 0 {node} {MEAN:.4e}" for node in ("j1", "j3")]
    return "\n".join(quiet + [pwl_text(SWEEP, "iph_j2", "0", "j2")])


def slicer_wave(folder):
    columns = ngspice.read_columns(folder / "wave.txt", SLICER)
    return resample(columns["time"], columns[SLICER[0]] - columns[SLICER[1]], STEP)


# ------------------------------------------------------------------------------
# Pulses and LA curve
# ------------------------------------------------------------------------------

def pulses(times, values):
    """Each photodiode's 40 uA bit from its start: the 4 uA response less the
    level at the mean, scaled (R1)."""
    settled = values[times < HOLD - RAMP]
    base = settled.mean()
    size = SPAN * int(round(UI / STEP))
    found = {}
    for name, (_, index) in PULSED.items():
        first = int(round((HOLD + index * UI) / STEP))
        if first + size > values.size:
            raise ValueError("the pulse run ends before its last response")
        found[name] = (FULL / SMALL) * (values[first:first + size] - base)
    if (FULL / SMALL) * np.ptp(settled) > 1e-3 * found["victim"].max():
        raise ValueError("the slicer input drifts before the first pulse")
    return found


def step_response(pulse, step, ui):
    """Response to a 40 uA step at 0, from one bit's response."""
    size = int(round(ui / step))
    response = np.zeros(pulse.size)
    for k in range(0, pulse.size, size):
        response[k:] += pulse[:pulse.size - k]
    return response


def sweep_linear(times, pulse, step, ui, corners):
    """Linear level of a piecewise-linear photocurrent: each change of slope
    adds the integral of the step response, held at its last value."""
    unit = step_response(pulse, step, ui) / FULL
    ramp = step * (np.cumsum(unit) - 0.5 * (unit[0] + unit))
    span = (ramp.size - 1) * step
    linear = np.zeros(times.shape)
    slopes = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(corners[:-1], corners[1:])]
    changes = [(corners[0][0], slopes[0])] + [(corners[k + 1][0], slopes[k + 1] - slopes[k])
                                              for k in range(len(slopes) - 1)]
    for time, change in changes:
        after = times - time
        inside = after > 0
        lag = np.interp(after[inside], step * np.arange(ramp.size), ramp)
        tail = np.maximum(after[inside] - span, 0.0) * unit[-1]
        linear[inside] += change * (lag + tail)
    return linear


def la_curve(times, values, linear, points=161):
    """Slicer input against linear level, each leg interpolated and averaged
    where both legs cover it."""
    legs = []
    for begin, end in LEGS:
        inside = (times >= begin) & (times <= end)
        x, y = linear[inside], values[inside]
        order = np.argsort(x)
        x, y = x[order], y[order]
        if x.size < 10 or np.any(np.diff(x) <= 0):
            raise ValueError("the LA sweep leg is not monotonic in its linear level")
        legs.append((x, y))

    low = min(leg[0][0] for leg in legs)
    high = max(leg[0][-1] for leg in legs)
    grid = np.linspace(low, high, points)
    total, count = np.zeros(points), np.zeros(points)
    for x, y in legs:
        covered = (grid >= x[0]) & (grid <= x[-1])
        total[covered] += np.interp(grid[covered], x, y)
        count[covered] += 1
    if np.any(count == 0):
        raise ValueError("the LA sweep leaves a gap in its linear levels")
    curve = total / count

    swing = curve.max() - curve.min()
    if np.any(np.diff(curve) < -0.02 * swing):
        raise ValueError("the LA curve falls as its input rises")
    if not curve[0] < 0 < curve[-1]:
        raise ValueError("the LA curve does not cross zero inside the sweep")
    return grid, curve


def curve_gain(curve_in, curve_out, span):
    """Small-signal slope of the LA curve about its zero crossing."""
    middle = np.interp(0.0, curve_out, curve_in)
    near = np.abs(curve_in - middle) <= span
    if np.count_nonzero(near) < 3:
        raise ValueError("too few LA curve points near its crossing")
    return float(np.polyfit(curve_in[near], curve_out[near], 1)[0])


# ------------------------------------------------------------------------------
# Decision phases
# ------------------------------------------------------------------------------

SAMPLED        = ("e90", "d180", "e270")
ERROR_NAMES    = [f"error_{sampler}_ps_{code:02d}" for code in range(CODES) for sampler in SAMPLED]
CLOCK_NAMES    = ["skew_ps", "dcd_ps", "held_drift_ps", "held_code_skew", "held_code_duty"]
DECISION_NAMES = ([f"decision_ps_{code:02d}" for code in range(CODES)] + ERROR_NAMES
                  + ["trim_shift_ps", "inl_deg", "bias_i_v", "bias_q_v"] + CLOCK_NAMES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def decision_deck(text, header, netlist):
    """The decision bench as its own deck: title, corner, cells, then its body,
    with includes taken from the project's root as signoff takes them."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the decision deck has no title line")
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".end":
            continue
        include = re.match(r"(\s*\.inc(?:lude)?\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if include:
            path = pathlib.Path(include.group(2).strip("\"'"))
            path = path if path.is_absolute() else ROOT / path
            if not path.exists():
                raise ValueError(f"the decision deck includes {include.group(2)}, which is missing")
            line = f"{include.group(1)}{path}{include.group(3)}"
        body.append(line)
    return ngspice.deck_text(lines[0], header, netlist, "\n".join(body))


def decision_figures(log):
    """Every figure the model takes from the decision bench; a missing,
    repeated or garbled line is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.*)$", line)
        if not match or match.group(1) not in DECISION_NAMES:
            continue
        name, rest = match.groups()
        value = re.match(rf"({NUMBER})(\s|$)", rest.strip())
        if not value:
            raise ValueError(f"decision bench: garbled line {line.strip()!r}")
        number = float(value.group(1))
        if not np.isfinite(number):
            raise ValueError(f"decision bench: {name} is not finite")
        if name in found and found[name] != number:
            raise ValueError(f"decision bench: {name} printed twice with different values")
        found[name] = number
    missing = [name for name in DECISION_NAMES if name not in found]
    if missing:
        raise ValueError(f"decision bench: missing {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    decision = np.array([found[f"decision_ps_{code:02d}"] for code in range(CODES)])
    if np.any((decision < 0) | (decision >= 1000)):
        raise ValueError("decision bench: a decision phase lies outside 0 to 1000 ps")
    if any(abs(found[name]) > 500 for name in ERROR_NAMES):
        raise ValueError("decision bench: a decision error lies outside one half clock period")
    return found


def code_skews(found):
    """Each code's D0 E90 D180 E270 decision errors in s, D0's zero."""
    skews = np.zeros((CODES, 4))
    for code in range(CODES):
        for column, sampler in enumerate(SAMPLED, start=1):
            skews[code, column] = 1e-12 * found[f"error_{sampler}_ps_{code:02d}"]
    return skews


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def timed_run(name, folder, deck):
    usage = {}
    note(f"{name} deck starts")
    try:
        return ngspice.run(folder, deck, usage=usage)
    finally:
        if "cpu_s" in usage:
            note(f"{name} deck done, {usage['cpu_s']:.1f} CPU s")


def simulate(jobs):
    """Decks at most WORKERS at a time; the first failure is raised."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(timed_run, name, folder, deck) for name, (folder, deck) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def characterise(folder, header, netlist, corner):
    folder = pathlib.Path(folder)
    if not DECISION.exists():
        raise ValueError(f"decision bench {DECISION.relative_to(ROOT)} is missing")

    bias = bias_levels(folder / "bias", header, netlist)
    jobs = {"decision": (folder / "decision", decision_deck(DECISION.read_text(), header, netlist)),
            "pulses":   (folder / "pulses", front_deck("model pulses", header, netlist,
                                                       pulse_sources(), PULSE_STOP, PULSE_STEP, bias)),
            "sweep":    (folder / "sweep", front_deck("model LA sweep", header, netlist,
                                                      sweep_sources(), SWEEP[-1][0], SWEEP_STEP, bias))}
    logs = simulate(jobs)

    with step("pulses, LA curve and decision figures"):
        found = pulses(*slicer_wave(folder / "pulses"))
        victim = found["victim"]
        aggressors = (found["aggressor1"], found["aggressor3"])

        sweep_times, sweep_values = slicer_wave(folder / "sweep")
        linear = sweep_linear(sweep_times, victim, STEP, UI, SWEEP)
        curve_in, curve_out = la_curve(sweep_times, sweep_values, linear)

        found = decision_figures(logs["decision"])
    decision = 1e-12 * np.array([found[f"decision_ps_{code:02d}"] for code in range(CODES)])
    skew = code_skews(found)

    gain = dc_level(victim, STEP, UI) / FULL
    parameters = LaneParameters(
        corner=corner, ui=UI, step=STEP, victim=victim, aggressors=aggressors,
        curve_in=curve_in, curve_out=curve_out, decision=decision, skew=skew,
        noise=ASSUMED_NOISE * gain, jitter=JITTER, trim_step=TRIM_STEP,
        trim_shift=1e-12 * abs(found["trim_shift_ps"]), offsets=(0.0, 0.0, 0.0, 0.0),
        railed_us=RAILED_US, settle_us=SETTLE_US, inl_deg=found["inl_deg"],
        sampler_noise=SAMPLER_NOISE, clock_bias=(found["bias_i_v"], found["bias_q_v"]),
        provenance=(f"model bench at {corner}: pulses, LA curve, decision phases and clock loop "
                    "biases from the corner's netlist; offset-loop times from a dcoc bench run "
                    "at tt; jitter, trim step, sampler noise and offsets assumed"))
    check(parameters)

    extra = {"pulse_mv": 1e3 * victim.max(), "pulse_tail_mv": 1e3 * np.abs(victim[-20:]).max(),
             "gain_kohm": 1e-3 * gain,
             "curve_gain": curve_gain(curve_in, curve_out, 0.1 * (curve_in[-1] - curve_in[0]) / 10),
             "swing_mv": 1e3 * (curve_out.max() - curve_out.min())}

    # The clock rows read the decision deck's held codes from this bench
    extra.update({name: found[name] for name in CLOCK_NAMES})
    return parameters, extra


def run_model(folder, header, netlist, vdd, corner):
    """Lane parameters of the corner and the model's printed figures. The
    parameters are also left in the run folder for make_parameters.py."""
    parameters, extra = characterise(folder, header, netlist, corner)
    parameters.save(pathlib.Path(folder) / "parameters.json")
    return parameters, {**extra, **figures(parameters)}
