# ------------------------------------------------------------------------------
# harness.py    Lane logic around the plant, clocks and register bus
# ------------------------------------------------------------------------------

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tabrec.parameters import load, synthetic
from tabrec.pi_code import CODES, code_lines
from tabrec.plant import Plant

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

CONTROL        = 0x00
STATUS         = 0x01
SEQUENCE       = 0x02
TRIM_D0        = 0x03
PI_CODE        = 0x07
GAINS          = 0x08
BIAS_WAIT      = 0x09
SETTLE_TIMEOUT = 0x0A
CAL_WINDOW     = 0x0B
ACQUIRE        = 0x0C
LOCK_TIMEOUT   = 0x0D
RETRIES        = 0x0E
ERRORS         = 0x0F
FREQ           = 0x10
PHASE          = 0x11

RESTART        = 1 << 0
SKIP_CAL       = 1 << 1
TRIM_OVERRIDE  = 1 << 2
CODE_OVERRIDE  = 1 << 3
ERRORS_CLEAR   = 1 << 4

STATUS_BITS = {"ready": 0, "locked": 1, "railed": 2, "fault": 3, "los": 4, "settle_timeout": 5,
               "cal_fail": 6, "cal_timeout": 7, "lock_timeout": 8, "lock_lost": 9,
               "cal_fail_d0": 10, "cal_fail_e90": 11, "cal_fail_d180": 12, "cal_fail_e270": 13,
               "cal_busy": 14, "offset_railed": 15}
STICKY      = ("los", "settle_timeout", "cal_fail", "cal_timeout", "lock_timeout", "lock_lost",
               "cal_fail_d0", "cal_fail_e90", "cal_fail_d180", "cal_fail_e270", "offset_railed")

STATES = ("reset", "bias", "settle", "cal_enter", "cal_start", "cal_run", "acquire", "check",
          "ready", "fault", "los")

# Defaults of the register file
RETRIES_DEFAULT = 2
FRACTION        = 14

OUTPUTS = ("word", "pi_signi", "pi_signq", "pi_therm", "trim_d0", "trim_e90", "trim_d180",
           "trim_e270", "la_en", "dcoc_hold", "cal", "calb", "ready", "reg_rdata")
TRIMS   = ("trim_d0", "trim_e90", "trim_d180", "trim_e270")


def line_table():
    """(signi, signq, thermometer) to code, from the model's table."""
    table = {}
    for code in range(CODES):
        signi, signq, lines = code_lines(code)
        table[(signi, signq, sum(line << n for n, line in enumerate(lines)))] = code
    return table


LINE_CODES = line_table()


def lane_parameters():
    """The corner the bench runs: LOGIC_PARAMETERS names a JSON file, else synthetic."""
    path = os.environ.get("LOGIC_PARAMETERS", "")
    return load(path) if path else synthetic()


def signed6(value):
    return value - 64 if value >= 32 else value


def pack(bits):
    return sum(int(bit) << n for n, bit in enumerate(bits))


def code_distance(a, b):
    step = (b - a) % CODES
    return step - CODES if step > CODES // 2 else step


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

class Lane:
    """Drives the logic's inputs from the plant once per clk250 cycle and
    checks every output for unknown bits, valid lines and single code steps."""

    def __init__(self, dut, plant, seed=1, word_clock_delay=50):
        self.dut = dut
        self.plant = plant
        self.random = random.Random(seed)
        self.word_clock_delay = word_clock_delay      # ps after a clk250 edge

        self.code = 0
        self.trims = [0, 0, 0, 0]
        self.la_en = True
        self.hold = False
        self.cal = False
        self.pending = (0, 0)
        self.railed = True
        self.railed_pattern = None      # forced flag, a value a word, repeated
        self.railed_index = 0
        self.history = None             # (state, railed, events) the sequencer sees each word
        self.watcher = None

        self.cycles = 0
        self.unknown_cycles = 0
        self.unknown_names = set()
        self.bad_lines = 0
        self.bad_calsw = 0
        self.jumps = 0
        self.codes = None
        self.railed_fall = None
        self.cal_begin = None
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.handles["railed_word"] = dut.railed_word

        # Ready against the railed flag that the sequencer sees, in clk250 cycles
        self.ready_seen = False
        self.ready_rises = 0
        self.ready_falls = 0
        self.ready_rises_railed = 0
        self.railed_in_ready = 0
        self.railed_run = 0
        self.railed_run_longest = 0

    # --------------------------------------------------------------------------
    # Start and reset
    # --------------------------------------------------------------------------

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("d", "e", "reg_addr", "reg_write", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.railed.value = 1
        Clock(dut.clk250, 4, unit="ns", impl="gpi").start()
        cocotb.start_soon(self.word_clock())
        cocotb.start_soon(self.drive())
        await ClockCycles(dut.clk250, 8)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk125, 4)

    async def word_clock(self):
        await Timer(self.word_clock_delay, unit="ps")
        Clock(self.dut.clk125, 8, unit="ns", impl="gpi").start()

    # --------------------------------------------------------------------------
    # Plant
    # --------------------------------------------------------------------------

    # Outputs read as bit strings: LogicArray.is_resolvable costs an object a bit
    def sample_outputs(self):
        texts = {name: str(handle.value) for name, handle in self.handles.items()}
        unknown = [name for name, text in texts.items() if text.strip("01")]
        if unknown:
            self.unknown_cycles += 1
            self.unknown_names.update(unknown)
            return

        values = {name: int(text, 2) for name, text in texts.items()}
        code = LINE_CODES.get((values["pi_signi"], values["pi_signq"], values["pi_therm"]))
        if code is None:
            self.bad_lines += 1
        else:
            if abs(code_distance(self.code, code)) > 1:
                self.jumps += 1
            self.code = code
        self.trims = [signed6(values[name]) for name in TRIMS]
        self.watch_ready(bool(values["ready"]), bool(values["railed_word"]))
        self.la_en = bool(values["la_en"])
        self.hold = bool(values["dcoc_hold"])
        self.cal = bool(values["cal"])
        if values["calb"] == values["cal"]:
            self.bad_calsw += 1

    def watch_ready(self, ready, railed):
        if ready and not self.ready_seen:
            self.ready_rises += 1
            self.ready_rises_railed += railed
        elif self.ready_seen and not ready:
            self.ready_falls += 1
        self.ready_seen = ready
        self.railed_in_ready += ready and railed
        self.railed_run = self.railed_run + 1 if ready and railed else 0
        self.railed_run_longest = max(self.railed_run_longest, self.railed_run)

    def ready_faults(self, allowed=0):
        """Ready risen with railed high, and railed high in ready for more
        than `allowed` words in a row."""
        faults = []
        if self.ready_rises_railed:
            faults.append(f"ready rose {self.ready_rises_railed} times with railed high")
        if self.railed_run_longest > 2 * allowed:
            faults.append(f"railed high {self.railed_in_ready // 2} words in ready, "
                          f"{self.railed_run_longest // 2} at most in a row")
        return faults

    async def drive(self):
        dut = self.dut
        edge = RisingEdge(dut.clk250)
        while True:
            await edge
            await Timer(self.random.randint(300, 1500), unit="ps")
            dut.d.value, dut.e.value = self.pending
            self.sample_outputs()
            if self.cal and self.cal_begin is None:
                self.cal_begin = self.cycles

            d, e, railed = self.plant.cycle(self.code, self.trims, self.la_en, self.hold, self.cal)
            self.pending = (pack(d), pack(e))
            if self.railed_pattern is not None:
                railed = self.railed_pattern[self.railed_index // 2 % len(self.railed_pattern)]
                self.railed_index += 1
            if self.railed and not railed and self.railed_fall is None:
                self.railed_fall = self.cycles
            self.railed = railed
            dut.railed.value = int(railed)
            if self.codes is not None and self.cycles % 2 == 0:
                self.codes.append(self.code)
            self.cycles += 1

    # Each value holds for two clk250 cycles from just after a clk250 edge, so
    # exactly one clk125 edge samples it whichever edge clk125 shares
    def force_railed(self, pattern):
        """Drive railed from `pattern`, one value a word, repeated, in place
        of the plant's flag; None gives the flag back to the plant."""
        self.railed_pattern = None if pattern is None else [bool(value) for value in pattern]
        self.railed_index = 0

    # --------------------------------------------------------------------------
    # Word and load monitors
    # --------------------------------------------------------------------------

    def record_history(self):
        """Record from the next clk125 edge, in place of any recording before,
        the state and railed flag that the sequencer's registers take, the
        time-out events that fire and whether the checker holds its lock."""
        if self.watcher is not None:
            self.watcher.cancel()
        self.history = []
        self.watcher = cocotb.start_soon(self.watch_words(self.history))

    def stop_history(self):
        if self.watcher is not None:
            self.watcher.cancel()
        history, self.history, self.watcher = self.history, None, None
        return history

    async def watch_words(self, history):
        dut = self.dut
        clock = RisingEdge(dut.clk125)
        events = ("settle_timed_out", "cal_timed_out", "lock_timed_out", "offset_railed", "locked")
        while True:
            await clock
            state = dut.sequencer.state.value
            railed = dut.sequencer.railed.value
            if not state.is_resolvable or not railed.is_resolvable or state.to_unsigned() >= len(STATES):
                history.append(("unknown", None, ()))
                continue
            fired = tuple(name for name in events if str(getattr(dut.sequencer, name).value) == "1")
            history.append((STATES[state.to_unsigned()], bool(int(railed)), fired))

    async def load_offsets(self, cycles):
        """Time from each clk250 edge on which deser loads its word to the
        nearest clk125 rising edge, in ps, over `cycles` clk250 cycles."""
        dut = self.dut
        rises = []

        async def watch_word_clock():
            while True:
                await RisingEdge(dut.clk125)
                rises.append(get_sim_time("ps"))

        watcher = cocotb.start_soon(watch_word_clock())
        loads = []
        for _ in range(cycles):
            await RisingEdge(dut.clk250)
            # load is read before this edge's update, so it is the one this edge uses
            if str(dut.deser.load.value) == "1":
                loads.append(get_sim_time("ps"))
            await ReadOnly()
        await RisingEdge(dut.clk125)
        watcher.cancel()
        return [min(abs(load - rise) for rise in rises) for load in loads if rises], cycles

    # --------------------------------------------------------------------------
    # Register bus
    # --------------------------------------------------------------------------

    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.clk125)
        await Timer(2, unit="ns")
        dut.reg_addr.value = address
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_write.value = 1
        await RisingEdge(dut.clk125)
        await Timer(2, unit="ns")
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.clk125)
        await Timer(2, unit="ns")
        dut.reg_addr.value = address
        await RisingEdge(dut.clk125)
        await RisingEdge(dut.clk125)
        await Timer(1, unit="ns")
        value = dut.reg_rdata.value
        return value.to_unsigned() if value.is_resolvable else None

    # An unknown read sets every status bit, so that every case fails on it
    async def status(self):
        value = await self.read(STATUS)
        value = 0xFFFF if value is None else value
        return {name: (value >> bit) & 1 for name, bit in STATUS_BITS.items()}

    async def state(self):
        value = await self.read(SEQUENCE)
        if value is None or (value & 15) >= len(STATES):
            return "unknown", None
        return STATES[value & 15], value >> 4 & 7

    async def frequency(self):
        value = await self.read(FREQ)
        if value is None:
            return float("nan")
        return (value - 65536 if value >= 32768 else value) / (1 << FRACTION)

    # --------------------------------------------------------------------------
    # Waits
    # --------------------------------------------------------------------------

    async def words(self, count):
        await ClockCycles(self.dut.clk125, count)

    async def until_ready(self, limit):
        """Words from now until ready rises, or None past `limit` words."""
        clock = RisingEdge(self.dut.clk125)
        for word in range(limit):
            await clock
            if self.dut.ready.value.is_resolvable and int(self.dut.ready.value):
                return word
        return None

    async def until_state(self, names, limit):
        """Words until the sequencer's state is one of `names`, or None."""
        clock = RisingEdge(self.dut.clk125)
        for word in range(limit):
            await clock
            value = self.dut.sequencer.state.value
            if value.is_resolvable and STATES[value.to_unsigned()] in names:
                return word
        return None
