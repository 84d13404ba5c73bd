# ------------------------------------------------------------------------------
# test_slicer_cal.py    slicer_cal search against a comparator model
# ------------------------------------------------------------------------------

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer

from record import record, unknown_outputs

TRIM_STEP = 2e-3
WINDOW    = 16
OFFSETS   = (0.7e-3, -0.7e-3, 10.5e-3, -10.5e-3, 37.3e-3, -47.1e-3, 61.9e-3, -60.5e-3)
RAILS     = (80e-3, -80e-3)


def reference(offset):
    """The interface's search on a noiseless comparator: trim and fail."""
    accepted = 0
    for step in (32, 16, 8, 4, 2, 1):
        trial = accepted + step
        if offset + (trial - 32) * TRIM_STEP <= 0:
            accepted = trial
    return accepted - 32, accepted in (0, 63)


class Comparator:
    """Drives `bits` from the trim on the outputs, one word per clock."""

    def __init__(self, dut, offset, noise, seed):
        self.dut, self.offset, self.noise = dut, offset, noise
        self.random = random.Random(seed)
        self.unknown = 0

    async def run(self):
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            outputs = {"trim": self.dut.trim, "busy": self.dut.busy,
                       "done": self.dut.done, "fail": self.dut.fail}
            if unknown_outputs(outputs):
                self.unknown += 1
                trim = 0
            else:
                trim = self.dut.trim.value.to_signed()
            word = 0
            for n in range(8):
                level = self.offset + trim * TRIM_STEP + self.random.gauss(0.0, self.noise)
                word |= int(level > 0) << n
            await Timer(1, unit="ns")
            self.dut.bits.value = word


async def search(dut, offset, noise=0.0, seed=1):
    """Trim and fail at done, the words taken, and words with unknown
    outputs or busy not high during the search and low at its end."""
    comparator = Comparator(dut, offset, noise, seed)
    task = cocotb.start_soon(comparator.run())
    await RisingEdge(dut.clk)
    dut.start.value = 1
    await RisingEdge(dut.clk)
    dut.start.value = 0
    words = 0
    flags = 0
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        words += 1
        if dut.done.value == 1 or words > 2000:
            break
        flags += dut.busy.value != 1
    flags += dut.busy.value != 0
    trim, fail = dut.trim.value.to_signed(), int(dut.fail.value)
    task.cancel()
    await RisingEdge(dut.clk)
    return trim, fail, words, comparator.unknown + flags


async def start_up(dut):
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.bits.value = 0
    dut.window.value = WINDOW
    Clock(dut.clk, 8, unit="ns", impl="gpi").start()
    await ClockCycles(dut.clk, 3)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)


@cocotb.test()
async def slicer_cal_search(dut):
    await start_up(dut)

    misses = []
    for offset in OFFSETS + RAILS:
        trim, fail, words, unknown = await search(dut, offset)
        expected, expected_fail = reference(offset)
        if (trim, fail) != (expected, int(expected_fail)) or unknown:
            misses.append(f"{offset * 1e3:+.1f} mV gave {trim} fail {fail}, expected {expected} "
                          f"fail {int(expected_fail)}, {unknown} words with unknown or wrong flags")
        dut._log.info("offset %+.1f mV: trim %d fail %d in %d words", offset * 1e3, trim, fail, words)
    detail = "; ".join(misses) or f"{len(OFFSETS) + len(RAILS)} offsets match the interface's search"
    record("slicer_cal_search", not misses, detail)

    # with 0.5 mV rms of noise the result may move one code
    misses = []
    for seed, offset in enumerate(OFFSETS, start=11):
        trim, fail, words, unknown = await search(dut, offset, noise=0.5e-3, seed=seed)
        expected, _ = reference(offset)
        if abs(trim - expected) > 1 or unknown:
            misses.append(f"{offset * 1e3:+.1f} mV gave {trim}, expected {expected}")
    detail = "; ".join(misses) or f"{len(OFFSETS)} offsets within one code with 0.5 mV rms noise"
    record("slicer_cal_noise", not misses, detail)
