#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    Logic bench on Icarus and the lane's training
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
for folder in (ROOT / "model", HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from tabrec.prbs import TAPS                                     # noqa: E402

RTL        = ROOT / "rtl"
WORK       = ROOT / "build" / "logic"
CORNER     = ROOT / "tests" / "cases" / "lane_tt.json"
TIMESCALE  = ("1ns", "1ps")

# Training limits for the lane bench
TRAIN_WORDS   = 8000
AVERAGE_WORDS = 256

CASES = ["slicer_cal_search", "slicer_cal_noise", "reset_unknown",
         *(f"train_{sign}100_phase{phase}" for sign in ("p", "m") for phase in range(4)),
         "quadrant_p100", "quadrant_m100", "calibration_fail", "lit_start", "late_light",
         "no_light", "stuck_low", "reset_mid_training", "pi_decode_table", "registers", "bbpd_votes",
         "bright_start_p4sigma", "bright_start_m4sigma", "dark_offset_p4sigma", "dark_offset_m4sigma",
         "light_loss", "railed_chatter", "railed_in_ready", "error_count", "cal_timeout",
         *(f"deser_load_phase{phase}" for phase in range(4)), "gain_clamp", "register_map", "timeouts",
         "check_railed", "railed_low_count", "railed_count", "freq_limit_p600", "freq_limit_m600",
         "cdr_filter_limits"]


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Icarus through the cocotb runner
# ------------------------------------------------------------------------------

def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    return files


def build(toplevel, folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=sources(), hdl_toplevel=toplevel, build_dir=folder / "sim",
                     build_args=["-g2012"], timescale=TIMESCALE, always=True,
                     log_file=folder / "build.log")
    except Exception as error:
        raise BenchError(f"{toplevel} does not build ({error}), see {folder / 'build.log'}") from None
    return runner


def simulate(runner, toplevel, module, folder, environment):
    """Run one cocotb module; every test in it must finish without raising."""
    log = folder / f"{module}.log"
    try:
        results = runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=folder / "sim",
                              test_dir=folder, extra_env=environment, timescale=TIMESCALE,
                              results_xml=f"{module}.xml", log_file=log, seed=1)
    except Exception as error:
        raise BenchError(f"{module} did not run ({error}), see {log}") from None
    if not pathlib.Path(results).is_file():
        raise BenchError(f"{module} left no results, see {log}")
    broken = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            broken.append(case.get("name"))
    if broken:
        raise BenchError(f"{module}: {', '.join(broken)} raised, see {log}")


# ------------------------------------------------------------------------------
# Training for the lane bench
# ------------------------------------------------------------------------------

def periodic_pattern(bits):
    """A PRBS prefix extended to its whole period, so that repeating it
    continues the sequence; any other pattern is returned as it is."""
    bits = [int(bit) for bit in bits]
    for order, (first, second) in TAPS.items():
        period = (1 << order) - 1
        if len(bits) < 2 * order or any(bit not in (0, 1) for bit in bits) or not any(bits[:order]):
            continue
        if all(bits[n] == bits[n - first] ^ bits[n - second] for n in range(order, len(bits))):
            extended = bits[:period]
            while len(extended) < period:
                n = len(extended)
                extended.append(extended[n - first] ^ extended[n - second])
            return extended
    return bits


def train_lane(parameters, workdir, victim_bits, aggressor_bits, clock_start, aggressor_delay):
    """Train the RTL on the plant at 0 ppm from reset to ready with the
    deck's bits, time zero and aggressor delay; the code and trims that it
    holds then."""
    folder = pathlib.Path(workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if len(aggressor_bits) != 2:
        raise ValueError("train_lane: two aggressor patterns needed")

    parameters.save(folder / "parameters.json")
    request = {"parameters": str(folder / "parameters.json"), "clock_start": float(clock_start),
               "aggressor_delay": float(aggressor_delay),
               "victim_bits": periodic_pattern(victim_bits),
               "aggressor_bits": [periodic_pattern(bits) for bits in aggressor_bits],
               "limit_words": TRAIN_WORDS, "average_words": AVERAGE_WORDS}
    (folder / "train_request.json").write_text(json.dumps(request) + "\n")
    answer = folder / "train_answer.json"
    answer.unlink(missing_ok=True)

    runner = build("tabrec_logic", folder)
    simulate(runner, "tabrec_logic", "train", folder,
             {"TRAIN_REQUEST": str(folder / "train_request.json"), "TRAIN_ANSWER": str(answer)})
    if not answer.is_file():
        raise BenchError(f"training left no answer, see {folder / 'train.log'}")
    return json.loads(answer.read_text())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def read_results(path):
    """Each case's result, from the lines the cases append."""
    results = {}
    for line in path.read_text().splitlines():
        try:
            entry = json.loads(line)
            results[entry["case"]] = {"passed": bool(entry["passed"]), "detail": str(entry["detail"])}
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"unreadable result line {line!r}") from None
    missing = [case for case in CASES if case not in results]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    return results


def bench():
    WORK.mkdir(parents=True, exist_ok=True)
    results = WORK / "results.jsonl"
    results.unlink(missing_ok=True)
    if not CORNER.is_file():
        raise BenchError(f"no plant parameters {CORNER.relative_to(ROOT)}")
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PARAMETERS": str(CORNER)}
    print(f"plant: {CORNER.relative_to(ROOT)}")

    runner = build("slicer_cal", WORK / "slicer_cal")
    simulate(runner, "slicer_cal", "test_slicer_cal", WORK / "slicer_cal", environment)
    runner = build("cdr_filter", WORK / "cdr_filter")
    simulate(runner, "cdr_filter", "test_cdr_filter", WORK / "cdr_filter", environment)
    runner = build("tabrec_logic", WORK / "tabrec_logic")
    simulate(runner, "tabrec_logic", "test_lane", WORK / "tabrec_logic", environment)

    entries = read_results(results)
    failures = 0
    for case in CASES:
        entry = entries[case]
        failures += not entry["passed"]
        print(f"case {case}: {'pass' if entry['passed'] else 'FAIL'}  {entry['detail']}")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")


if __name__ == "__main__":
    if len(sys.argv) > 1:
        raise SystemExit(f"run.py: no arguments expected, got {' '.join(sys.argv[1:])}")
    try:
        bench()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(2)
