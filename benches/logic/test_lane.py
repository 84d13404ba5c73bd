# ------------------------------------------------------------------------------
# test_lane.py    Lane logic cases on the plant
# ------------------------------------------------------------------------------

import cocotb

from harness import (ACQUIRE, BIAS_WAIT, CAL_WINDOW, CODE_OVERRIDE, CONTROL, ERRORS, ERRORS_CLEAR,
                     FREQ, GAINS, LINE_CODES, LOCK_TIMEOUT, PHASE, PI_CODE, RESTART, RETRIES,
                     RETRIES_DEFAULT, SETTLE_TIMEOUT, SKIP_CAL, STATUS, STATUS_BITS, STICKY,
                     TRIM_D0, TRIM_OVERRIDE, TRIMS, Lane, code_distance, lane_parameters)
from record import record
from tabrec.plant import Plant

READY_WORDS    = 8000          # reset to ready, lit start, with margin
CLEAN_WORDS    = 512           # error-free words checked after ready
QUADRANT_WORDS = 1300
DRIFT          = 16 * 500e-12 * 1e-6 / (1e-9 / 64)     # codes a word for 1 ppm
PHASES         = (0, 1, 2, 3)
PHASE_STEP     = 125e-12       # start phase step, a quarter UI
TIMEOUT        = {"timeout_time": 2, "timeout_unit": "ms"}

# clk125 50 ps after or before a clk250 edge, on either word boundary
WORD_CLOCK_DELAYS = (50, 4050, 3950, 7950)

# Comparator offsets of about the StrongARM's 8 mV sigma, turned with the phase
TRAIN_OFFSETS = (11.3e-3, -6.1e-3, 17.8e-3, -23.4e-3)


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
    words = await lane.until_ready(READY_WORDS)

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


@cocotb.test(**TIMEOUT)
async def late_light(dut):
    """Light 60 us after a dark start: lock times out in the dark, then ready on a retry."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=5, light_at=60e-6))
    await lane.start()
    words = await lane.until_ready(3 * READY_WORDS)
    status = await lane.status()

    faults = []
    if words is None:
        faults.append("no ready")
    wrong = set(sticky_set(status)) ^ {"lock_timeout"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    faults += health(lane)
    detail = "; ".join(faults) or f"ready after {words} words, sticky lock_timeout only"
    record("late_light", not faults, detail)


@cocotb.test(**TIMEOUT)
async def no_light(dut):
    """No light: the offset loop settles dark, lock times out, loss of signal."""
    parameters = lane_parameters()
    lane = Lane(dut, Plant(parameters, seed=6, light=False))
    await lane.start()
    words = await lane.until_state(("los", "fault", "ready"), 4 * READY_WORDS)
    state, retry = await lane.state()
    status = await lane.status()

    faults = []
    if state != "los":
        faults.append(f"state {state}, not los")
    if retry != RETRIES_DEFAULT:
        faults.append(f"{retry} retries, not {RETRIES_DEFAULT}")
    wrong = set(sticky_set(status)) ^ {"los", "lock_timeout"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    if status["ready"]:
        faults.append("ready")
    faults += health(lane)
    detail = "; ".join(faults) or (f"loss of signal after {words} words with {retry} retries, "
                                  f"sticky los and lock_timeout")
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
    state, retry = await lane.state()
    status = await lane.status()

    faults = []
    if state != "los":
        faults.append(f"state {state}, not los")
    wrong = set(sticky_set(status)) ^ {"los", "lock_timeout"}
    if wrong:
        faults.append(f"sticky bits differ in {sorted(wrong)}")
    faults += health(lane)
    detail = "; ".join(faults) or f"loss of signal after {words} words with {retry} retries, no lock on zeros"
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

# GAINS clamps kp to 4 to 14 and ki to 12 to 15 on write: in range, ki below,
# kp below, and kp's 15 with ki's 15 (integral path off)
GAIN_WRITES  = ((0x00D5, 0x00D5), (0x00A4, 0x00C4), (0x00D1, 0x00D4), (0x00FF, 0x00FE))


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
