# ------------------------------------------------------------------------------
# test_cdr_filter.py    cdr_filter against the model's filter at both limits
# ------------------------------------------------------------------------------

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from record import record
from tabrec.cdr import FREQ_LIMIT, Filter

# The largest kp at each ki, and the integral path off
PAIRS      = ((6, 12), (5, 13), (4, 14), (4, 15))
HOLD_WORDS = 400               # at each limit
PUSH       = 0.8               # share of votes toward the limit
AGAINST    = 0.1
WORDS_MOST = 40000             # a pair's words at most


async def compare(dut, kp, ki, votes):
    """Drive one pair's votes word by word and count the words where the
    RTL's phase, frequency or code differ from the model's filter."""
    dut.rst_n.value = 0
    await ClockCycles(dut.clk, 2)
    dut.kp.value = kp
    dut.ki.value = ki
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)

    model = Filter(0, kp, ki)
    dut.enable.value = 1
    differ, first, extremes = 0, None, [0, 0]
    for word in range(WORDS_MOST):
        await FallingEdge(dut.clk)
        rtl = (dut.phase.value.to_unsigned(), dut.freq.value.to_signed(), dut.code.value.to_unsigned())
        ours = (model.phase, model.frequency, model.phase >> 14)
        if rtl != ours:
            differ += 1
            if first is None:
                first = f"word {word}: RTL phase, freq, code {rtl}, model {ours}"
        extremes = [min(extremes[0], rtl[1]), max(extremes[1], rtl[1])]
        direction = votes(model.frequency)
        if direction is None:
            break
        dut.vote_up.value = int(direction > 0)
        dut.vote_down.value = int(direction < 0)
        model.update(direction)
    dut.enable.value = 0
    dut.vote_up.value = 0
    dut.vote_down.value = 0
    return differ, first, extremes, word


class Votes:
    """Votes pushing toward +limit, held there, then toward -limit and held,
    with votes against and none mixed in."""

    def __init__(self, seed, integral_off):
        self.random = random.Random(seed)
        self.target = 1
        self.held = 0
        self.words = 0
        self.integral_off = integral_off

    def __call__(self, frequency):
        self.words += 1
        if self.integral_off:
            if self.words > 2 * HOLD_WORDS:
                return None
        elif abs(frequency) == FREQ_LIMIT and (frequency > 0) == (self.target > 0):
            self.held += 1
            if self.held >= HOLD_WORDS:
                if self.target < 0:
                    return None
                self.target, self.held = -1, 0
        draw = self.random.random()
        if draw < PUSH:
            return self.target
        return -self.target if draw < PUSH + AGAINST else 0


@cocotb.test()
async def limits(dut):
    """Each pair's phase, frequency and code, word for word, while votes drive
    the frequency to +4095, hold it, then to -4095 and hold it."""
    for name in ("rst_n", "enable", "clear", "vote_up", "vote_down", "override", "override_code", "kp", "ki"):
        getattr(dut, name).value = 0
    Clock(dut.clk, 8, unit="ns").start()

    faults, words = [], []
    for index, (kp, ki) in enumerate(PAIRS):
        differ, first, extremes, count = await compare(dut, kp, ki, Votes(31 + index, ki == 15))
        words.append(count)
        limits_wanted = [0, 0] if ki == 15 else [-FREQ_LIMIT, FREQ_LIMIT]
        if differ:
            faults.append(f"({kp}, {ki}) differs in {differ} of {count} words, first {first}")
        if extremes != limits_wanted:
            faults.append(f"({kp}, {ki}) frequency from {extremes[0]} to {extremes[1]}, not {limits_wanted}")
        if count >= WORDS_MOST - 1:
            faults.append(f"({kp}, {ki}) never held both limits in {WORDS_MOST} words")
    detail = "; ".join(faults) or (f"pairs {', '.join(map(str, PAIRS))}: phase, frequency and code equal the "
                                  f"model's in each of {sum(words)} words, frequency held at +-{FREQ_LIMIT}")
    record("cdr_filter_limits", not faults, detail)
