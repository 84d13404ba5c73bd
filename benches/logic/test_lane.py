# ------------------------------------------------------------------------------
# test_lane.py    Lane logic cases on the plant
# ------------------------------------------------------------------------------

import cocotb
from cocotb.handle import Force, Release

from harness import (ACQUIRE, BIAS_WAIT, CAL_WINDOW, CODE_OVERRIDE, CONTROL, ERRORS, ERRORS_CLEAR,
                     FREQ, GAINS, LINE_CODES, LOCK_TIMEOUT, PHASE, PI_CODE, RESTART, RETRIES,
                     RETRIES_DEFAULT, SETTLE_TIMEOUT, SKIP_CAL, STATES, STATUS, STATUS_BITS, STICKY,
                     TRIM_D0, TRIM_OVERRIDE, TRIMS, Lane, code_distance, lane_parameters)
from record import record
from words import deser_load, event_words, longest, low_before_exit, run_lengths, runs
from tabrec.cdr import ADMITTED, clamp_gains
from tabrec.plant import CORRECTION_HIGH_UA, CORRECTION_LOW_UA, OFFSET_SIGMA_UA, PHOTOCURRENT_UA, Plant

READY_WORDS    = 8000          # reset to ready, lit start, with margin
CLEAN_WORDS    = 512           # error-free words checked after ready
LATE_LIGHT_WORDS = 2000        # after ready with light late
LOS_WORDS      = 1000          # held in loss of signal
QUADRANT_WORDS = 1300
DRIFT          = 16 * 500e-12 * 1e-6 / (1e-9 / 64)     # codes a word for 1 ppm
PHASES         = (0, 1, 2, 3)
PHASE_STEP     = 125e-12       # start phase step, a quarter UI
TIMEOUT        = {"timeout_time": 2, "timeout_unit": "ms"}
LOAD_CYCLES    = 200           # clk250 cycles of deser loads timed

# clk125 50 ps after or before a clk250 edge, on either word boundary
WORD_CLOCK_DELAYS = (50, 4050, 3950, 7950)

# Comparator offsets of about the StrongARM's 8 mV sigma, turned with the phase
TRAIN_OFFSETS = (11.3e-3, -6.1e-3, 17.8e-3, -23.4e-3)

# Light 32.3 us after the dark start's settle comes about 12 us before the
# last lock time-out, so lock times out in the dark and a retry locks once
# the loop has slewed
LATE_LIGHT_US = 32.3


def expected_trims(parameters, offsets):
    return [-offset / parameters.trim_step for offset in offsets]


def trim_misses(lane, parameters, offsets):
    """Comparators whose trim sits more than 1.5 codes from the offset's."""
    return [f"{name} {trim} against {target:+.1f}"
            for name, trim, target in zip(TRIMS, lane.trims, expected_trims(parameters, offsets))
            if abs(trim - target) > 1.5]


def health(lane):
    """Faults every case checks: unknown outputs, bad lines, code jumps."""
    faults = []
    if lane.unknown_cycles:
        faults.append(f"unknown bits in {lane.unknown_cycles} cycles ({', '.join(sorted(lane.unknown_names))})")
    if lane.bad_lines:
        faults.append(f"{lane.bad_lines} cycles with interpolator lines of no code")
    if lane.jumps:
        faults.append(f"{lane.jumps} code steps larger than one")
    if lane.bad_calsw:
        faults.append(f"cal and calb equal in {lane.bad_calsw} cycles")
    return faults


def sticky_set(status):
    return [name for name in STICKY if status[name]]


def boundary_crossings(codes):
    return sum(1 for a, b in zip(codes, codes[1:]) if a // 16 != b // 16)


# ------------------------------------------------------------------------------
# Reset with unknown outputs
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def reset_unknown(dut):
    """Reset from power-up, every output bit of every cycle known, then ready."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=2))
    await lane.start()
    words = await lane.until_ready(READY_WORDS)
    await lane.words(64)
    faults = health(lane)
    if words is None:
        faults.append("no ready")
    detail = "; ".join(faults) or f"{lane.cycles} clk250 cycles checked, ready after {words} words"
    record("reset_unknown", not faults, detail)


# ------------------------------------------------------------------------------
# Training at +-100 ppm
# ------------------------------------------------------------------------------

async def training(dut, ppm, phase, quadrant):
    parameters = lane_parameters()
    sign = "p" if ppm > 0 else "m"
    name = f"train_{sign}{abs(ppm)}_phase{phase}"
    offsets = [parameters.offsets[n] + TRAIN_OFFSETS[(n + phase) % 4] * (1 if ppm > 0 else -1)
               for n in range(4)]
    plant = Plant(parameters, seed=20 + phase + (ppm > 0) * 10, ppm=ppm,
                  clock_start=phase * PHASE_STEP, light_at=0.0, offsets=offsets)
    lane = Lane(dut, plant, seed=phase + 1, word_clock_delay=WORD_CLOCK_DELAYS[phase])
    await lane.start()
    words = 0
    if ppm > 0:
        record(f"deser_load_phase{phase}", *deser_load(*await lane.load_offsets(LOAD_CYCLES)))
        words = LOAD_CYCLES // 2
    ready = await lane.until_ready(READY_WORDS - words)
    words = None if ready is None else words + ready

    faults = []
    if words is None:
        faults.append("no ready")
    else:
        await lane.write(CONTROL, ERRORS_CLEAR)
        await lane.words(CLEAN_WORDS)
        errors = await lane.read(ERRORS)
        status = await lane.status()
        if errors != 0:
            faults.append(f"{errors} PRBS errors in {CLEAN_WORDS} words after ready")
        if not status["locked"]:
            faults.append("lock lost")
        faults += [f"sticky {bit}" for bit in sticky_set(status)]
        faults += trim_misses(lane, parameters, plant.offsets)
    faults += health(lane)
    detail = "; ".join(faults) or (f"ready after {words} words, code {lane.code}, trims {lane.trims}, "
                                  f"0 errors in {CLEAN_WORDS} words")
    record(name, not faults, detail)
    if not quadrant:
        return
    if words is None:
        record(f"quadrant_{sign}{abs(ppm)}", False, "no ready, so no words past lock")
        return

    # 1,300 words past lock across a quadrant boundary
    lane.codes = []
    await lane.write(CONTROL, ERRORS_CLEAR)
    await lane.words(QUADRANT_WORDS)
    errors = await lane.read(ERRORS)
    status = await lane.status()
    frequency = await lane.frequency()
    expected = -ppm * DRIFT
    crossings = boundary_crossings(lane.codes)

    faults = []
    if errors != 0:
        faults.append(f"{errors} PRBS errors")
    if not status["locked"] or status["lock_lost"]:
        faults.append("lock lost")
    if crossings == 0:
        faults.append("no quadrant boundary crossed")
    if not 0.5 * abs(expected) <= frequency * (1 if expected > 0 else -1) <= 1.5 * abs(expected):
        faults.append(f"frequency {frequency:+.4f} codes a word against {expected:+.4f}")
    faults += health(lane)
    detail = "; ".join(faults) or (f"{QUADRANT_WORDS} words, {crossings} quadrant crossings, 0 errors, "
                                  f"frequency {frequency:+.4f} codes a word against {expected:+.4f}")
    record(f"quadrant_{sign}{abs(ppm)}", not faults, detail)


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(ppm=(100, -100), phase=PHASES)
async def train(dut, ppm, phase):
    """Reset to ready at +-100 ppm from four start phases, then clean PRBS7."""
    await training(dut, ppm, phase, quadrant=phase == 0)


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def calibration_fail(dut):
    """E90 offset past the trim range: sticky failure, bounded retries, halt."""
    parameters = lane_parameters()
    offsets = list(parameters.offsets)
    offsets[1] += 45 * parameters.trim_step
    lane = Lane(dut, Plant(parameters, seed=3, offsets=offsets))
    await lane.start()
    words = await lane.until_state(("fault", "ready", "los"), READY_WORDS)
    state, retry = await lane.state()
    status = await lane.status()
    await lane.words(500)
    still, _ = await lane.state()

    faults = []
    if words is None or state != "fault":
        faults.append(f"state {state} after {READY_WORDS} words, not fault")
    if still != "fault":
        faults.append(f"left fault for {still}")
    if retry != RETRIES_DEFAULT:
        faults.append(f"{retry} retries, not {RETRIES_DEFAULT}")
    wanted = {"cal_fail", "cal_fail_e90"}
    wrong = set(sticky_set(status)) ^ wanted
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    if lane.trims[1] != -32:
        faults.append(f"E90 trim {lane.trims[1]}, not -32")
    if not lane.la_en or lane.cal or lane.hold:
        faults.append("lane controls not returned to normal")
    faults += health(lane)
    detail = "; ".join(faults) or (f"fault after {words} words with {retry} retries, "
                                  f"sticky cal_fail and cal_fail_e90, E90 trim -32")
    record("calibration_fail", not faults, detail)


# ------------------------------------------------------------------------------
# Offset loop at a lit start and with late or no light
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def lit_start(dut):
    """Light from time zero: calibration waits while the offset loop is railed."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=4, light_at=0.0))
    await lane.start()
    words = await lane.until_ready(READY_WORDS)
    status = await lane.status()

    faults = []
    railed_us = lane.railed_fall * 4e-3 if lane.railed_fall is not None else None
    if railed_us is None or not 0.9 * parameters.railed_us <= railed_us <= 1.1 * parameters.railed_us:
        faults.append(f"railed for {railed_us} us, not about {parameters.railed_us} us")
    if lane.cal_begin is None or railed_us is None:
        faults.append("no calibration")
    else:
        wait_us = (lane.cal_begin - lane.railed_fall) * 4e-3
        if not 0 < wait_us < 0.5:
            faults.append(f"calibration began {wait_us:+.3f} us after railed fell")
    if words is None:
        faults.append("no ready")
    faults += [f"sticky {bit}" for bit in sticky_set(status)]
    faults += health(lane)
    detail = "; ".join(faults) or (f"railed for {railed_us:.2f} us, calibration "
                                  f"{(lane.cal_begin - lane.railed_fall) * 4:.0f} ns after it fell, "
                                  f"ready after {words} words")
    record("lit_start", not faults, detail)


async def errors_after_ready(lane, words):
    """Faults of `words` words of PRBS7 from now: errors counted or lock lost."""
    await lane.write(CONTROL, ERRORS_CLEAR)
    await lane.words(words)
    errors = await lane.read(ERRORS)
    status = await lane.status()
    faults = [] if errors == 0 else [f"{errors} PRBS errors in {words} words after ready"]
    if not status["ready"] or not status["locked"]:
        faults.append(f"ready {status['ready']} and locked {status['locked']} {words} words after ready")
    return faults


@cocotb.test(**TIMEOUT)
async def late_light(dut):
    """Light 32.3 us after a dark start's settle, the loop slewing as lock comes:
    lock times out in the dark, then ready on a retry once railed has fallen."""
    parameters = lane_parameters()
    light_at = (parameters.settle_us + LATE_LIGHT_US) * 1e-6
    lane = Lane(dut, Plant(parameters, seed=5, light_at=light_at))
    await lane.start()
    words = await lane.until_ready(3 * READY_WORDS)

    faults = []
    if words is None:
        faults.append("no ready")
    else:
        faults += await errors_after_ready(lane, LATE_LIGHT_WORDS)
    status = await lane.status()
    wrong = set(sticky_set(status)) ^ {"lock_timeout"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    faults += lane.ready_faults()
    faults += health(lane)
    detail = "; ".join(faults) or (f"ready after {words} words with railed low, railed low through "
                                  f"ready, 0 errors in {LATE_LIGHT_WORDS} words, sticky lock_timeout only")
    record("late_light", not faults, detail)


async def loss_of_signal(lane):
    """Faults of a lane that should sit in LOS with its retries used, and stay."""
    state, retry = await lane.state()
    status = await lane.status()
    await lane.words(LOS_WORDS)
    still, _ = await lane.state()

    faults = []
    if state != "los":
        faults.append(f"state {state}, not los")
    elif still != "los":
        faults.append(f"left los for {still} within {LOS_WORDS} words")
    if retry != RETRIES_DEFAULT:
        faults.append(f"{retry} retries, not {RETRIES_DEFAULT}")
    wrong = set(sticky_set(status)) ^ {"los", "lock_timeout"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    if status["ready"] or lane.ready_rises:
        faults.append("ready")
    return faults


@cocotb.test(**TIMEOUT)
async def no_light(dut):
    """No light: the offset loop settles dark, lock times out, loss of signal."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=6, light=False))
    await lane.start()
    words = await lane.until_state(("los", "fault", "ready"), 4 * READY_WORDS)
    faults = await loss_of_signal(lane)
    faults += health(lane)
    detail = "; ".join(faults) or (f"loss of signal after {words} words with {RETRIES_DEFAULT} retries, "
                                  f"held {LOS_WORDS} words, sticky los and lock_timeout")
    record("no_light", not faults, detail)


class StuckLow(Plant):
    """The LA's output held low: every decision with the LA on is 0."""

    def cycle(self, code, trims, la_en, hold, cal):
        data, edges, railed = super().cycle(code, trims, la_en, hold, cal)
        return ([0] * 8, [0] * 8, railed) if la_en else (data, edges, railed)


@cocotb.test(**TIMEOUT)
async def stuck_low(dut):
    """Data stuck at zero, which the PRBS7 recurrence accepts: no lock, loss of signal."""
    parameters = lane_parameters()
    lane = Lane(dut, StuckLow(parameters, seed=11, light_at=0.0))
    await lane.start()
    words = await lane.until_state(("los", "fault", "ready"), 4 * READY_WORDS)
    faults = await loss_of_signal(lane)
    faults += health(lane)
    detail = "; ".join(faults) or (f"loss of signal after {words} words with {RETRIES_DEFAULT} retries, "
                                  f"held {LOS_WORDS} words, no lock on zeros")
    record("stuck_low", not faults, detail)


# ------------------------------------------------------------------------------
# Reset during training
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def reset_mid_training(dut):
    """Reset during the D180 search: reset values at once, then a clean training."""
    parameters = lane_parameters()
    plant = Plant(parameters, seed=7, light_at=0.0)
    lane = Lane(dut, plant)
    await lane.start()

    faults = []
    found = None
    for _ in range(READY_WORDS):
        await lane.words(1)
        if dut.sequencer.state.value.to_unsigned() == 5 and dut.sequencer.cal_index.value.to_unsigned() == 2:
            found = True
            break
    if not found:
        faults.append("no D180 search")

    dut.rst_n.value = 0
    await lane.words(3)
    held = {"ready": 0, "la_en": 1, "cal": 0, "calb": 1, "dcoc_hold": 0, "reg_rdata": 0,
            "pi_signi": 1, "pi_signq": 1, "pi_therm": 0, "word": 0}
    held.update({name: 0 for name in TRIMS})
    for name, value in held.items():
        level = getattr(dut, name).value
        if not level.is_resolvable or int(level) != value:
            faults.append(f"{name} {level} in reset")
    dut.rst_n.value = 1

    status = await lane.status()
    faults += [f"sticky {bit} after reset" for bit in sticky_set(status)]
    words = await lane.until_ready(READY_WORDS)
    if words is None:
        faults.append("no ready after reset")
    else:
        faults += trim_misses(lane, parameters, plant.offsets)
    faults += health(lane)
    detail = "; ".join(faults) or f"reset values held, sticky bits clear, ready {words} words after release"
    record("reset_mid_training", not faults, detail)


# ------------------------------------------------------------------------------
# Interpolator lines
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def pi_decode_table(dut):
    """Override walks all 64 codes a step a word; lines match the model's table."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=8))
    await lane.start()
    await lane.write(CONTROL, SKIP_CAL | CODE_OVERRIDE)

    lane.codes = []
    mismatches = 0
    for target in (21, 42, 63, 20, 60):
        await lane.write(PI_CODE, target)
        for _ in range(40):
            await lane.words(1)
            key = (int(dut.pi_signi.value), int(dut.pi_signq.value), dut.pi_therm.value.to_unsigned())
            if LINE_CODES.get(key) != dut.cdr_filter.code.value.to_unsigned():
                mismatches += 1
    read = await lane.read(PI_CODE)

    faults = []
    seen = set(lane.codes)
    if len(seen) != 64:
        faults.append(f"{64 - len(seen)} codes never reached")
    if mismatches:
        faults.append(f"{mismatches} words with lines that are not the code's")
    if read != 60 or lane.code != 60:
        faults.append(f"code {read} read, {lane.code} on the lines, 60 set")
    faults += health(lane)
    detail = "; ".join(faults) or "64 codes walked one step a word, every line pattern the model's"
    record("pi_decode_table", not faults, detail)


# ------------------------------------------------------------------------------
# Register bus
# ------------------------------------------------------------------------------

RESET_VALUES = {CONTROL: 0x0000, GAINS: 0x00C4, BIAS_WAIT: 128, SETTLE_TIMEOUT: 8192, CAL_WINDOW: 32,
                ACQUIRE: 512, LOCK_TIMEOUT: 1024, RETRIES: 2, ERRORS: 0, FREQ: 0, PI_CODE: 0,
                TRIM_D0: 0, TRIM_D0 + 1: 0, TRIM_D0 + 2: 0, TRIM_D0 + 3: 0}
OVERRIDES    = (-5, 7, -32, 31)

# GAINS holds the admitted pairs: in range, ki below, kp below, kp's 15 with
# ki's 15 (integral path off), and (8, 14) clamped to (4, 14)
GAIN_WRITES  = ((0x00D5, 0x00D5), (0x00A4, 0x00C4), (0x00D1, 0x00D4), (0x00FF, 0x00F4), (0x00E8, 0x00E4))


@cocotb.test(**TIMEOUT)
async def registers(dut):
    """Reset values, write and read back, trim override, a settle time-out
    cleared by writing 1, and a restart to ready."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=9, light_at=0.0))
    await lane.start()

    faults = []
    for address, value in RESET_VALUES.items():
        read = await lane.read(address)
        if read != value:
            faults.append(f"register {address:#04x} reads {read} after reset, not {value}")
    for written, expected in GAIN_WRITES:
        await lane.write(GAINS, written)
        read = await lane.read(GAINS)
        if read != expected:
            faults.append(f"GAINS reads {read} after writing {written:#06x}, not {expected:#06x}")
    await lane.write(GAINS, 0x00C4)

    # Trims from the override registers, no calibration
    await lane.write(CONTROL, SKIP_CAL | TRIM_OVERRIDE)
    for index, trim in enumerate(OVERRIDES):
        await lane.write(TRIM_D0 + index, trim & 0x3F)
    await lane.words(2)
    if lane.trims != list(OVERRIDES):
        faults.append(f"trims {lane.trims} with override {list(OVERRIDES)}")
    for index, trim in enumerate(OVERRIDES):
        if await lane.read(TRIM_D0 + index) != trim & 0xFFFF:
            faults.append(f"TRIM {index} does not read {trim}")

    # A settle time-out with no retry halts, and writing 1 clears it
    await lane.write(SETTLE_TIMEOUT, 1)
    await lane.write(RETRIES, 0)
    await lane.write(CONTROL, SKIP_CAL | TRIM_OVERRIDE | RESTART)
    words = await lane.until_state(("fault",), 1000)
    status = await lane.status()
    if words is None or not status["fault"] or sticky_set(status) != ["settle_timeout"]:
        faults.append("no fault with sticky settle_timeout on a one-word settle time-out")
    await lane.write(STATUS, 1 << STATUS_BITS["settle_timeout"])
    status = await lane.status()
    if sticky_set(status) or not status["fault"]:
        faults.append("settle_timeout not cleared, or fault not held, by a write of 1")

    # Restart with the default limits
    await lane.write(SETTLE_TIMEOUT, 8192)
    await lane.write(RETRIES, 2)
    await lane.write(CONTROL, SKIP_CAL | TRIM_OVERRIDE | RESTART)
    words = await lane.until_ready(READY_WORDS)
    if words is None:
        faults.append("no ready after restart")
    code = await lane.read(PI_CODE)
    phase = await lane.read(PHASE)
    # Two reads four words apart, so the code may have stepped once
    if code is None or phase is None or abs(code_distance(phase >> 10, code)) > 1:
        faults.append(f"PHASE {phase} does not hold PI_CODE {code}")
    if lane.trims != list(OVERRIDES):
        faults.append(f"trims {lane.trims} after training with override")
    faults += health(lane)
    detail = "; ".join(faults) or ("reset values, read-back, gain clamp, trim override, settle time-out and its clear, "
                                  f"restart to ready in {words} words")
    record("registers", not faults, detail)


# ------------------------------------------------------------------------------
# Phase detector direction
# ------------------------------------------------------------------------------

OFFSET_CODES = 8
VOTE_WORDS   = 128


@cocotb.test(**TIMEOUT)
async def bbpd_votes(dut):
    """At 0 ppm, codes held 8 steps either side of lock draw votes back to it."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=10, light_at=0.0))
    await lane.start()
    words = await lane.until_ready(READY_WORDS)
    lane.codes = []
    await lane.words(64)
    lock = max(sorted(set(lane.codes)), key=lane.codes.count)

    faults = [] if words is not None else ["no ready"]
    counts = {}
    for offset in (OFFSET_CODES, -OFFSET_CODES):
        await lane.write(PI_CODE, (lock + offset) % 64)
        await lane.write(CONTROL, CODE_OVERRIDE)
        await lane.words(2 * OFFSET_CODES)
        early = late = 0
        for _ in range(VOTE_WORDS):
            await lane.words(1)
            early += dut.bbpd.early.value.to_unsigned()
            late += dut.bbpd.late.value.to_unsigned()
        counts[offset] = (early, late)
        await lane.write(CONTROL, 0)
        await lane.words(4 * OFFSET_CODES)

    # A late clock (code above lock) must draw late votes, so the code falls
    if not counts[OFFSET_CODES][1] > 2 * counts[OFFSET_CODES][0]:
        faults.append(f"code lock+{OFFSET_CODES}: {counts[OFFSET_CODES][0]} early, {counts[OFFSET_CODES][1]} late")
    if not counts[-OFFSET_CODES][0] > 2 * counts[-OFFSET_CODES][1]:
        faults.append(f"code lock-{OFFSET_CODES}: {counts[-OFFSET_CODES][0]} early, {counts[-OFFSET_CODES][1]} late")
    faults += health(lane)
    detail = "; ".join(faults) or (f"lock {lock}; +{OFFSET_CODES} codes {counts[OFFSET_CODES][0]} early "
                                  f"{counts[OFFSET_CODES][1]} late; -{OFFSET_CODES} codes "
                                  f"{counts[-OFFSET_CODES][0]} early {counts[-OFFSET_CODES][1]} late "
                                  f"in {VOTE_WORDS} words")
    record("bbpd_votes", not faults, detail)


# ------------------------------------------------------------------------------
# Offset loop near the ends of its range
# ------------------------------------------------------------------------------

BRIGHT_UA     = 100.0
OFFSET_SIGMAS = 4


def slew_us(parameters, photocurrent, offset):
    """Lit-start railed time: the plant's slew from the bottom of the range."""
    return (photocurrent + offset - CORRECTION_LOW_UA) / (PHOTOCURRENT_UA - CORRECTION_LOW_UA) * parameters.railed_us


def railed_time_faults(lane, expected_us):
    railed_us = lane.railed_fall * 4e-3 if lane.railed_fall is not None else None
    if railed_us is None or not 0.95 * expected_us <= railed_us <= 1.05 * expected_us:
        return [f"railed for {railed_us} us at the start, not {expected_us:.1f} us"]
    return []


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(sign=(1, -1))
async def bright_start(dut, sign):
    """100 uA average with the input offset at +-4 sigma: the loop slews to a
    correction inside its range, then ready with clean PRBS7."""
    parameters = lane_parameters()
    offset = sign * OFFSET_SIGMAS * OFFSET_SIGMA_UA
    name = f"bright_start_{'p' if sign > 0 else 'm'}{OFFSET_SIGMAS}sigma"
    lane = Lane(dut, Plant(parameters, seed=13 + (sign > 0), light_at=0.0, photocurrent=BRIGHT_UA,
                           input_offset=offset))
    await lane.start()
    words = await lane.until_ready(2 * READY_WORDS)

    faults = []
    if words is None:
        faults.append("no ready")
    else:
        faults += await errors_after_ready(lane, CLEAN_WORDS)
    status = await lane.status()
    faults += [f"sticky {bit}" for bit in sticky_set(status)]
    expected_us = slew_us(parameters, BRIGHT_UA, offset)
    faults += railed_time_faults(lane, expected_us)
    faults += lane.ready_faults()
    faults += health(lane)
    detail = "; ".join(faults) or (f"{BRIGHT_UA + offset:.0f} uA to correct, railed {expected_us:.1f} us, "
                                  f"ready after {words} words with railed low, "
                                  f"0 errors in {CLEAN_WORDS} words, no sticky bit")
    record(name, not faults, detail)


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(sign=(1, -1))
async def dark_offset(dut, sign):
    """No light with the input offset at +-4 sigma: the loop settles inside its
    range, and the lane reports loss of signal, never a settle time-out."""
    parameters = lane_parameters()
    offset = sign * OFFSET_SIGMAS * OFFSET_SIGMA_UA
    name = f"dark_offset_{'p' if sign > 0 else 'm'}{OFFSET_SIGMAS}sigma"
    lane = Lane(dut, Plant(parameters, seed=15 + (sign > 0), light=False, input_offset=offset))
    await lane.start()
    words = await lane.until_state(("los", "fault", "ready"), 4 * READY_WORDS)
    faults = await loss_of_signal(lane)
    faults += health(lane)
    detail = "; ".join(faults) or (f"{offset:+.0f} uA corrected in the dark, loss of signal after {words} "
                                  f"words, held {LOS_WORDS} words, sticky los and lock_timeout")
    record(name, not faults, detail)


# ------------------------------------------------------------------------------
# Light lost and back
# ------------------------------------------------------------------------------

DARK_WORDS   = 500             # in LOS before the light returns
UNLOCK_WORDS = 16              # railed may rise in ready before the lock falls


def sequencer_state(dut):
    return STATES[dut.sequencer.state.value.to_unsigned()]


@cocotb.test(**TIMEOUT)
async def light_loss(dut):
    """After ready the light goes: lock lost, loss of signal; it returns, and
    the lane relocks from LOS through CHECK to ready without a restart."""
    parameters = lane_parameters()
    plant = Plant(parameters, seed=17, light_at=0.0)
    lane = Lane(dut, plant)
    await lane.start()
    words = await lane.until_ready(READY_WORDS)
    if words is None:
        record("light_loss", False, "; ".join(["no ready"] + health(lane)))
        return
    faults = await errors_after_ready(lane, CLEAN_WORDS)

    # Light off
    plant.light = False
    lost = await lane.until_state(("acquire",), 64)
    if lost is None:
        faults.append("ready held 64 words after the light went")
    dark = await lane.until_state(("los", "fault", "settle", "ready"), 3 * READY_WORDS)
    state = sequencer_state(dut)
    if dark is None or state != "los":
        faults.append(f"state {state} after the light went, not los")
    await lane.words(DARK_WORDS)
    if sequencer_state(dut) != "los":
        faults.append(f"left los for {sequencer_state(dut)} in the dark")

    # Light back
    plant.light = True
    relock = await lane.until_state(("check", "reset", "bias", "settle", "cal_enter", "acquire"), READY_WORDS)
    state = sequencer_state(dut)
    if relock is None or state != "check":
        faults.append(f"state {state} after the light came back, not check")
    back = await lane.until_ready(READY_WORDS)
    if back is None:
        faults.append("no ready after the light came back")
    else:
        faults += await errors_after_ready(lane, CLEAN_WORDS)
    status = await lane.status()
    wrong = set(sticky_set(status)) ^ {"lock_lost", "lock_timeout", "los"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    faults += lane.ready_faults(allowed=UNLOCK_WORDS)
    faults += health(lane)
    detail = "; ".join(faults) or (f"ready left {lost} words after the light went, los after {lost + dark} "
                                  f"words; light back after {DARK_WORDS} words in los, check after {relock} "
                                  f"and ready after {relock + back} words, 0 errors in {CLEAN_WORDS} words, "
                                  f"sticky lock_lost, lock_timeout and los")
    record("light_loss", not faults, detail)


# ------------------------------------------------------------------------------
# Railed in ready
# ------------------------------------------------------------------------------

# Correction needed 1 uA inside and 1 uA past the top of the range, with the
# offset at +4 sigma: each step slews 1 uA in about 30 words
TOP_INSIDE_UA   = CORRECTION_HIGH_UA - OFFSET_SIGMAS * OFFSET_SIGMA_UA - 1.0
TOP_OUTSIDE_UA  = CORRECTION_HIGH_UA - OFFSET_SIGMAS * OFFSET_SIGMA_UA + 1.0
CHATTER_WORDS   = 200           # each half of a chatter period
CHATTER_PERIODS = 5
RAILED_WORDS    = 600           # past the top, beyond the 256 of the sequencer
RAILED_LIMIT    = 256


@cocotb.test(**TIMEOUT)
async def railed_in_ready(dut):
    """Bright input at the top of the offset loop's range: railed chattering
    for fewer than 256 words at a time keeps ready; held past the top for
    longer, it returns to SETTLE with offset_railed, and then to ready."""
    parameters = lane_parameters()
    offset = OFFSET_SIGMAS * OFFSET_SIGMA_UA
    plant = Plant(parameters, seed=19, light_at=0.0, photocurrent=TOP_INSIDE_UA, input_offset=offset)
    lane = Lane(dut, plant)
    await lane.start()
    words = await lane.until_ready(2 * READY_WORDS)
    if words is None:
        detail = "; ".join(["no ready"] + health(lane))
        record("railed_chatter", False, detail)
        record("railed_in_ready", False, detail)
        return

    # Chatter
    await lane.write(CONTROL, ERRORS_CLEAR)
    for _ in range(CHATTER_PERIODS):
        plant.photocurrent = TOP_OUTSIDE_UA
        await lane.words(CHATTER_WORDS)
        plant.photocurrent = TOP_INSIDE_UA
        await lane.words(CHATTER_WORDS)
    errors = await lane.read(ERRORS)
    status = await lane.status()
    longest = lane.railed_run_longest // 2
    faults = []
    if lane.ready_falls or not status["ready"]:
        faults.append(f"ready fell {lane.ready_falls} times")
    if not CHATTER_WORDS <= longest < RAILED_LIMIT:
        faults.append(f"railed high at most {longest} words in a row, not {CHATTER_WORDS} to {RAILED_LIMIT - 1}")
    if errors != 0:
        faults.append(f"{errors} PRBS errors while railed chattered")
    faults += [f"sticky {bit}" for bit in sticky_set(status)]
    faults += health(lane)
    detail = "; ".join(faults) or (f"ready after {words} words, held through {CHATTER_PERIODS} periods of "
                                  f"railed chatter, at most {longest} words high in a row, 0 errors")
    record("railed_chatter", not faults, detail)

    # Held past the top
    plant.photocurrent = TOP_OUTSIDE_UA
    left = await lane.until_state(("settle", "acquire"), RAILED_WORDS)
    state = sequencer_state(dut)
    await lane.words(RAILED_WORDS - (left or RAILED_WORDS))
    plant.photocurrent = TOP_INSIDE_UA
    back = await lane.until_ready(READY_WORDS)

    faults = []
    if left is None or state != "settle":
        faults.append(f"state {state} with railed held, not settle")
    elif not RAILED_LIMIT <= left <= RAILED_LIMIT + 8:
        faults.append(f"ready left {left} words after the step, not about {RAILED_LIMIT}")
    if back is None:
        faults.append("no ready after railed fell")
    else:
        faults += await errors_after_ready(lane, CLEAN_WORDS)
    status = await lane.status()
    wrong = set(sticky_set(status)) ^ {"offset_railed"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    await lane.write(STATUS, 1 << STATUS_BITS["offset_railed"])
    if sticky_set(await lane.status()):
        faults.append("offset_railed not cleared by a write of 1")
    faults += lane.ready_faults(allowed=RAILED_LIMIT)
    faults += health(lane)
    detail = "; ".join(faults) or (f"settle {left} words after the step past the top, ready again {back} words "
                                  f"after the step back, 0 errors in {CLEAN_WORDS} words, sticky offset_railed "
                                  f"only, cleared by a write of 1")
    record("railed_in_ready", not faults, detail)


# ------------------------------------------------------------------------------
# Error counter
# ------------------------------------------------------------------------------

class Inverter(Plant):
    """Inverts chosen data bits, and the edge bits between two of them, as
    line errors that leave the phase detector's votes alone inside a run."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.masks = {}

    def cycle(self, code, trims, la_en, hold, cal):
        number = self.cycles
        data, edges, railed = super().cycle(code, trims, la_en, hold, cal)
        mask = self.masks.pop(number, 0)
        if mask:
            between = mask & ((mask >> 1) | (self.masks.get(number + 1, 0) & 1) << 7)
            data = [bit ^ (mask >> n & 1) for n, bit in enumerate(data)]
            edges = [bit ^ (between >> n & 1) for n, bit in enumerate(edges)]
        return data, edges, railed


# The checker predicts each bit from the bits 6 and 7 before it, so one
# inverted bit makes three prediction errors, there and 6 and 7 bits on, and
# an inverted run of 7 bits or more as many errors as bits. A run of 33 bits
# keeps its errors inside 5 cycles, 3 words whatever the word boundary, and
# 3 clean cycles hold a clean word, so the lock stays: it falls on 4 bad words.
SINGLE_FLIPS   = 100
SINGLE_SPACING = 16            # cycles, 8 words
RUN_MASKS      = (0xFF, 0xFF, 0xFF, 0xFF, 0x01)
RUN_BITS       = 33
RUN_CYCLES     = 8
RUN_BATCHES    = (1000, 986, 16)
SATURATED      = 0xFFFF


async def invert(lane, masks, period, count):
    """Invert `masks` in consecutive cycles once every `period` cycles,
    `count` times, and wait until the last has reached the counter."""
    first = lane.plant.cycles + 8
    for repeat in range(count):
        for index, mask in enumerate(masks):
            lane.plant.masks[first + repeat * period + index] = mask
    await lane.words((count * period + 8) // 2 + 16)


@cocotb.test(**TIMEOUT)
async def error_count(dut):
    """Known line errors after ready: the count through ERRORS, its clear, and
    its saturation at 0xFFFF, all while the checker stays locked."""
    parameters = lane_parameters()
    lane = Lane(dut, Inverter(parameters, seed=21, light_at=0.0))
    await lane.start()
    words = await lane.until_ready(READY_WORDS)
    if words is None:
        record("error_count", False, "; ".join(["no ready"] + health(lane)))
        return
    await lane.write(CONTROL, ERRORS_CLEAR)
    await lane.words(4)

    faults = []
    await invert(lane, (1 << 3,), SINGLE_SPACING, SINGLE_FLIPS)
    read = await lane.read(ERRORS)
    if read != 3 * SINGLE_FLIPS:
        faults.append(f"ERRORS {read} after {SINGLE_FLIPS} single bits, not {3 * SINGLE_FLIPS}")
    await lane.write(CONTROL, ERRORS_CLEAR)
    read = await lane.read(ERRORS)
    if read != 0:
        faults.append(f"ERRORS {read} after its clear")

    total = 0
    for count in RUN_BATCHES:
        await invert(lane, RUN_MASKS, RUN_CYCLES, count)
        total += count * RUN_BITS
        read = await lane.read(ERRORS)
        if read != min(total, SATURATED):
            faults.append(f"ERRORS {read} after {total} errors in runs, not {min(total, SATURATED)}")
    status = await lane.status()
    if not status["ready"] or not status["locked"]:
        faults.append("ready or lock lost")
    faults += [f"sticky {bit}" for bit in sticky_set(status)]
    faults += health(lane)
    detail = "; ".join(faults) or (f"{3 * SINGLE_FLIPS} errors counted for {SINGLE_FLIPS} single bits, cleared "
                                  f"to 0, {RUN_BATCHES[0] * RUN_BITS} for {RUN_BATCHES[0]} runs of {RUN_BITS} bits, "
                                  f"{SATURATED:#06x} at {total - RUN_BATCHES[-1] * RUN_BITS} and at {total}, "
                                  f"lock kept")
    record("error_count", not faults, detail)


# ------------------------------------------------------------------------------
# Calibration that never reports
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def cal_timeout(dut):
    """slicer_cal's done held low: every search ends on the sequencer's
    calibration time-out, and the bounded retries end in FAULT."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=22, light_at=0.0))
    await lane.start()
    dut.slicer_cal.done.value = Force(0)
    words = await lane.until_state(("fault", "ready", "los"), 2 * READY_WORDS)
    state, retry = await lane.state()
    status = await lane.status()
    dut.slicer_cal.done.value = Release()

    faults = []
    if words is None or state != "fault":
        faults.append(f"state {state} after {words or 2 * READY_WORDS} words, not fault")
    if retry != RETRIES_DEFAULT:
        faults.append(f"{retry} retries, not {RETRIES_DEFAULT}")
    wanted = {"cal_timeout", "cal_fail", "cal_fail_d0", "cal_fail_e90", "cal_fail_d180", "cal_fail_e270"}
    wrong = set(sticky_set(status)) ^ wanted
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    if not lane.la_en or lane.cal or lane.hold:
        faults.append("lane controls not returned to normal")
    faults += health(lane)
    detail = "; ".join(faults) or (f"fault after {words} words with {retry} retries, sticky cal_timeout "
                                  f"and cal_fail on all four comparators")
    record("cal_timeout", not faults, detail)


# ------------------------------------------------------------------------------
# Gain pairs
# ------------------------------------------------------------------------------

@cocotb.test(**TIMEOUT)
async def gain_clamp(dut):
    """Every write of GAINS's two fields reads back the pair that the model's
    gain check gives for it, and that pair reaches cdr_filter."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=23, light_at=-1.0))
    await lane.start()

    wrong, held = [], set()
    for written in range(256):
        await lane.write(GAINS, written)
        read = await lane.read(GAINS)
        kp, ki = clamp_gains(written & 15, written >> 4)
        if read is not None:
            held.add((read & 15, read >> 4))
        used = (dut.cdr_filter.kp.value.to_unsigned(), dut.cdr_filter.ki.value.to_unsigned())
        if read != ki << 4 | kp or used != (kp, ki):
            wrong.append(f"{written:#04x} reads {read if read is None else hex(read)} with "
                         f"{used} in cdr_filter, not {ki << 4 | kp:#04x}")
    await lane.write(GAINS, 0xE8)
    read = await lane.read(GAINS)

    faults = []
    if wrong:
        faults.append(f"{len(wrong)} of 256 writes held wrongly: {', '.join(wrong[:4])}")
    if held != set(ADMITTED):
        faults.append(f"pairs read back {sorted(held)}, not the admitted {list(ADMITTED)}")
    if read != 0xE4:
        faults.append(f"(8, 14) reads {read}, not (4, 14)")
    faults += health(lane)
    detail = "; ".join(faults) or (f"256 writes each read back as the model's clamp, "
                                  f"{len(held)} pairs held, (8, 14) reads (4, 14)")
    record("gain_clamp", not faults, detail)


# ------------------------------------------------------------------------------
# Every register and every time-out
# ------------------------------------------------------------------------------

# Distinct values with bits beyond each field set, and what each reads back.
# BIAS_WAIT comes first, so the sequencer stays in BIAS while trims and the
# code are overridden. PI_CODE reads the code, which walks to its target.
REGISTER_WRITES = ((BIAS_WAIT, 0x1357, 0x1357), (SETTLE_TIMEOUT, 0x2468, 0x2468),
                   (CAL_WINDOW, 0xF9AB, 0x09AB), (ACQUIRE, 0x3579, 0x3579),
                   (LOCK_TIMEOUT, 0x468A, 0x468A), (RETRIES, 0xFFF5, 0x0005),
                   (GAINS, 0xFFD5, 0x00D5), (TRIM_D0, 0xFF3B, 0xFFFB), (TRIM_D0 + 1, 0x7707, 0x0007),
                   (TRIM_D0 + 2, 0x00A0, 0xFFE0), (TRIM_D0 + 3, 0x005F, 0x001F), (PI_CODE, 0xFFEA, 0x002A),
                   (CONTROL, 0xFFEE, 0x000E))
WALK_WORDS      = 40

# Limits for the time-outs, distinct, and their words: a state whose limit is
# N lasts N + 1 words, and a search's limit is 8 x window + 64
TIMED = {"bias": 37, "settle": 45, "window": 3, "acquire": 70, "lock": 90, "retries": 1}


async def restarted(lane, control, end, limit):
    """History from a restart with CONTROL bits `control` to the state `end`,
    from the restart's RESET word on."""
    lane.record_history()
    await lane.write(CONTROL, control | RESTART)
    await lane.until_state(("reset",), 8)
    await lane.until_state((end,), limit)
    history = lane.stop_history()
    first = next((index for index, entry in enumerate(history) if entry[0] == "reset"), len(history))
    return history[first:]


@cocotb.test(**TIMEOUT)
async def registers_and_timeouts(dut):
    """Every writable register with a distinct value read back, then each
    time-out measured in words from the sequencer's state."""
    parameters = lane_parameters()
    plant = Plant(parameters, seed=24, light_at=-1.0)
    lane = Lane(dut, plant)
    await lane.start()

    faults = []
    for address, written, _ in REGISTER_WRITES:
        await lane.write(address, written)
    await lane.words(WALK_WORDS)
    for address, written, expected in REGISTER_WRITES:
        read = await lane.read(address)
        if read != expected:
            faults.append(f"register {address:#04x} reads {read if read is None else hex(read)} "
                          f"after {written:#06x}, not {expected:#06x}")
    state, _ = await lane.state()
    if state != "bias":
        faults.append(f"state {state} while the registers were written, not bias")
    faults += health(lane)
    detail = "; ".join(faults) or f"{len(REGISTER_WRITES)} registers written and read back with distinct values"
    record("register_map", not faults, detail)

    # Limits, with railed held high: BIAS, then SETTLE times out on each try
    for address, value in ((CONTROL, 0), (BIAS_WAIT, TIMED["bias"]), (SETTLE_TIMEOUT, TIMED["settle"]),
                           (CAL_WINDOW, TIMED["window"]), (ACQUIRE, TIMED["acquire"]),
                           (LOCK_TIMEOUT, TIMED["lock"]), (RETRIES, TIMED["retries"])):
        await lane.write(address, value)
    tries = TIMED["retries"] + 1
    lane.force_railed([1])
    settle_history = await restarted(lane, 0, "fault", 400)

    # Railed low, every search without a report: each ends on its time-out
    lane.force_railed([0])
    dut.slicer_cal.done.value = Force(0)
    cal_history = await restarted(lane, 0, "fault", 4 * tries * (8 * TIMED["window"] + 80) + 200)
    dut.slicer_cal.done.value = Release()

    # No light and no calibration: ACQUIRE, then CHECK times out on each try
    plant.light = False
    lock_history = await restarted(lane, SKIP_CAL, "los", tries * (TIMED["acquire"] + TIMED["lock"] + 10) + 200)
    lane.force_railed(None)

    measured = {
        "bias":    run_lengths(settle_history, "bias") + run_lengths(cal_history, "bias")
                   + run_lengths(lock_history, "bias"),
        "settle":  event_words(settle_history, "settle", "settle_timed_out"),
        "search":  event_words(cal_history, "cal_run", "cal_timed_out"),
        "acquire": run_lengths(lock_history, "acquire"),
        "lock":    event_words(lock_history, "check", "lock_timed_out"),
    }
    expected = {
        "bias":    [TIMED["bias"] + 1] * 3,
        "settle":  [TIMED["settle"] + 1] * tries,
        "search":  [8 * TIMED["window"] + 64 + 1] * 4 * tries,
        "acquire": [TIMED["acquire"] + 1] * tries,
        "lock":    [TIMED["lock"] + 1] * tries,
    }
    ends = [runs(history)[-1][0] if history else "none" for history in (settle_history, cal_history, lock_history)]

    faults = []
    for name, words in measured.items():
        if words != expected[name]:
            faults.append(f"{name} lasts {words} words, not {expected[name]}")
    if ends != ["fault", "fault", "los"]:
        faults.append(f"ends in {', '.join(ends)}, not fault, fault and los")
    faults += health(lane)
    detail = "; ".join(faults) or ("words in each state to its time-out: " + ", ".join(
        f"{name} {words[0]} ({len(words)} times)" for name, words in measured.items()))
    record("timeouts", not faults, detail)


# ------------------------------------------------------------------------------
# Railed counted exactly
# ------------------------------------------------------------------------------

THREE_LOW      = (0, 0, 0, 1)   # three low words, never the four that settle
SETTLE_HOLD    = 400            # words of THREE_LOW in SETTLE
CHECK_TIMEOUT  = 300
RAILED_KEEP    = 255            # railed words in READY that keep it
RAILED_LEAVE   = 256
QUIET_WORDS    = 300


async def check_exit(lane):
    """Words of the next CHECK, the state after it, and the history to then."""
    lane.record_history()
    await lane.until_state(("check",), 1000)
    await lane.until_state(("settle", "acquire", "ready", "los", "fault"), CHECK_TIMEOUT + 50)
    history = lane.stop_history()
    check = [entry for entry in history if entry[0] == "check"]
    return run_lengths(history, "check")[:1], sequencer_state(lane.dut), check


@cocotb.test(**TIMEOUT)
async def railed_counts(dut):
    """Railed counted word by word: three low words never settle, railed held
    high in CHECK returns to SETTLE at lock_timeout, and in READY 255 high words
    keep READY while 256 return to SETTLE."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=25, light_at=-1.0))
    await lane.start()
    await lane.write(CONTROL, SKIP_CAL)
    await lane.write(LOCK_TIMEOUT, CHECK_TIMEOUT)

    # Three low words at a time in SETTLE, then four
    lane.force_railed(THREE_LOW)
    await lane.until_state(("settle",), 400)
    lane.record_history()
    await lane.words(SETTLE_HOLD)
    held = sequencer_state(dut)
    settle_run = longest(lane.history, "settle", False)
    lane.force_railed([0])
    await lane.until_state(("acquire", "cal_enter"), 50)
    settle_low = low_before_exit(lane.stop_history(), "settle")

    # Railed high through CHECK with the lock held
    lane.force_railed([1])
    check_words, after, history = await check_exit(lane)
    status = await lane.status()
    faults = []
    if check_words != [CHECK_TIMEOUT + 1] or after != "settle":
        faults.append(f"CHECK left after {check_words} words for {after}, not {CHECK_TIMEOUT + 1} for settle")
    if not history or history[-1][2] != ("offset_railed", "locked") or not all(entry[1] for entry in history):
        faults.append(f"CHECK's last word fired {history[-1][2] if history else None}, not offset_railed "
                      f"with the lock, railed high in {sum(entry[1] for entry in history)} of {len(history)} words")
    if sticky_set(status) != ["offset_railed"]:
        faults.append(f"sticky {sticky_set(status)}, not offset_railed")
    faults += health(lane)
    detail = "; ".join(faults) or (f"railed high in CHECK with the lock: settle after {check_words[0]} words, "
                                  f"lock_timeout {CHECK_TIMEOUT}, sticky offset_railed only")
    record("check_railed", not faults, detail)

    # Three low words at a time in CHECK, then four
    await lane.write(STATUS, 0xFFFF)
    lane.force_railed([0])
    await lane.until_state(("acquire",), 100)
    lane.force_railed(THREE_LOW)
    check_words, after, history = await check_exit(lane)
    check_run = longest(history, "check", False)
    check_ready = "locked" in history[-1][2] if history else False
    lane.force_railed([0])
    final_words, final, _ = await check_exit(lane)

    faults = []
    if held != "settle" or settle_run != 3:
        faults.append(f"state {held} after {SETTLE_HOLD} words of three low, {settle_run} low in a row")
    if settle_low != 4:
        faults.append(f"SETTLE left after {settle_low} low words, not 4")
    if check_run != 3 or after != "settle" or check_words != [CHECK_TIMEOUT + 1] or not check_ready:
        faults.append(f"three low words in CHECK: {after} after {check_words} words, "
                      f"{check_run} low in a row, locked {check_ready}, not settle after {CHECK_TIMEOUT + 1} "
                      f"with the lock")
    if final != "ready" or final_words != [4]:
        faults.append(f"railed low in CHECK: {final} after {final_words} words, not ready after 4")
    faults += health(lane)
    detail = "; ".join(faults) or (f"{SETTLE_HOLD} words of three low kept SETTLE and the fourth left it; "
                                  f"three low in CHECK never reached READY, settle at lock_timeout; "
                                  f"four low reached READY from CHECK")
    record("railed_low_count", not faults, detail)

    # Railed high in READY for 255 words, then 256
    await lane.write(STATUS, 0xFFFF)
    lane.record_history()
    lane.force_railed([1] * RAILED_KEEP + [0] * 4 * QUIET_WORDS)
    await lane.words(QUIET_WORDS)
    keep = lane.stop_history()
    status_keep = await lane.status()
    lane.record_history()
    lane.force_railed([1] * RAILED_LEAVE + [0] * 4 * QUIET_WORDS)
    await lane.words(QUIET_WORDS)
    leave = lane.stop_history()
    status_leave = await lane.status()
    lane.force_railed(None)

    faults = []
    kept = longest(keep, "ready", True)
    if any(state != "ready" for state, _, _ in keep) or kept != RAILED_KEEP:
        faults.append(f"{kept} railed words in READY, states {sorted({state for state, _, _ in keep})}, "
                      f"not {RAILED_KEEP} in READY alone")
    if sticky_set(status_keep):
        faults.append(f"sticky {sticky_set(status_keep)} after {RAILED_KEEP} railed words")
    left = longest(leave, "ready", True)
    next_states = [state for state, _, _ in leave if state != "ready"]
    if left != RAILED_LEAVE or not next_states or next_states[0] != "settle":
        faults.append(f"READY left after {left} railed words for {next_states[:1]}, "
                      f"not after {RAILED_LEAVE} for settle")
    if sticky_set(status_leave) != ["offset_railed"]:
        faults.append(f"sticky {sticky_set(status_leave)} after {RAILED_LEAVE} railed words, not offset_railed")
    faults += health(lane)
    detail = "; ".join(faults) or (f"{RAILED_KEEP} railed words kept READY with no sticky bit; "
                                  f"{RAILED_LEAVE} left it for SETTLE with offset_railed")
    record("railed_count", not faults, detail)


# ------------------------------------------------------------------------------
# Frequency at its limit
# ------------------------------------------------------------------------------

LIMIT_PPM   = 600               # 0.307 codes a word, past the 4095 x 2^-14 of FREQ
FREQ_LIMIT  = 4095
LIMIT_WORDS = 12000             # at most, to reach the limit
LIMIT_HOLD  = 600               # words watched at the limit
LIMIT_READS = 16


@cocotb.test(**TIMEOUT)
@cocotb.parametrize(ppm=(LIMIT_PPM, -LIMIT_PPM))
async def freq_limit(dut, ppm):
    """The plant at +-600 ppm drives the frequency register to +-4095 and no
    further, and the code still steps one at a time."""
    parameters = lane_parameters()
    name = f"freq_limit_{'p' if ppm > 0 else 'm'}{abs(ppm)}"
    lane = Lane(dut, Plant(parameters, seed=26 + (ppm > 0), ppm=ppm, light_at=-1.0))
    await lane.start()
    await lane.write(CONTROL, SKIP_CAL)
    await lane.write(ACQUIRE, 0xFFFF)
    await lane.until_state(("acquire",), 400)

    # +ppm brings the data early, so the code falls and freq goes negative
    limit = -FREQ_LIMIT if ppm > 0 else FREQ_LIMIT
    values, reached = [], None
    for word in range(LIMIT_WORDS):
        await lane.words(1)
        value = dut.cdr_filter.freq.value
        values.append(value.to_signed() if value.is_resolvable else None)
        if reached is None and values[-1] is not None and values[-1] * limit >= limit * limit:
            reached = word
        if reached is not None and word >= reached + LIMIT_HOLD:
            break
    reads = []
    for _ in range(LIMIT_READS):
        read = await lane.read(FREQ)
        reads.append(None if read is None else read - 65536 if read >= 32768 else read)
    state = sequencer_state(dut)

    faults = []
    known = [value for value in values if value is not None]
    if len(known) != len(values) or None in reads:
        faults.append("unknown frequency")
    beyond = sorted({value for value in known + [read for read in reads if read is not None]
                     if abs(value) > FREQ_LIMIT})
    if beyond:
        faults.append(f"frequency {beyond[:4]} beyond +-{FREQ_LIMIT}")
    if reached is None:
        extreme = (min(known) if limit < 0 else max(known)) if known else None
        faults.append(f"frequency {extreme} at most after {len(values)} words, never {limit:+d}")
    if limit not in reads:
        faults.append(f"FREQ reads {reads[:6]}..., never {limit:+d}")
    at_limit = sum(value == limit for value in known[reached or 0:])
    faults += health(lane)
    detail = "; ".join(faults) or (f"FREQ at {limit:+d} after {reached} words, there {at_limit} of the next "
                                  f"{len(known) - (reached or 0)} words, read {reads.count(limit)} of {LIMIT_READS} "
                                  f"times, none beyond, every code step one, state {state}")
    record(name, not faults, detail)
