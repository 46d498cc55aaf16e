import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

import harness
from model import link

MISSION, LOCK, TRAIN, IDLE = 0b10, 0b01, 0b11, 0b00


async def start(dut, clock):
    cocotb.start_soon(Clock(getattr(dut, clock), 10, units="ns").start())
    dut.reset_n.value = 0
    await ClockCycles(getattr(dut, clock), 2)
    dut.reset_n.value = 1
    await ClockCycles(getattr(dut, clock), 2)


def only(name):
    """Run a test only when the simulated top is the module under test."""
    return cocotb.test(skip=os.environ.get("TOPLEVEL") != name)


@only("prbs7")
async def prbs7_generator_and_checker(dut):
    dut.send.value = 0
    dut.check.value = 0
    dut.word.value = 0
    await start(dut, "clock")

    dut.send.value = 1
    words = []
    for _ in range(20):
        await RisingEdge(dut.clock)
        await FallingEdge(dut.clock)
        words.append(int(dut.pattern.value))
    assert words == harness.words_of(link.prbs7(16 * 20, seed=0x7F))

    dut.check.value = 1
    for index, word in enumerate(words):
        dut.word.value = word ^ (1 << 5 if index == 12 else 0)
        await FallingEdge(dut.clock)
        assert int(dut.error.value) == (index >= 12), f"error flag {int(dut.error.value)} after word {index}"

    dut.check.value = 0
    await FallingEdge(dut.clock)
    assert int(dut.error.value) == 0


async def updates(dut, votes):
    """One loop update per vote: +1 INC, -1 DEC, 0 neither."""
    for vote in votes:
        await FallingEdge(dut.clock)
        dut.update.value = 1
        dut.up.value = int(vote > 0)
        dut.down.value = int(vote < 0)
        await FallingEdge(dut.clock)
        dut.update.value = 0
    await FallingEdge(dut.clock)
    await FallingEdge(dut.clock)


def position(dut):
    return 16 * dut.wraps.value.signed_integer + int(dut.code.value)


@only("loop_filter")
async def loop_filter_depth_wraps_and_gray(dut):
    for name in ("update", "up", "down"):
        getattr(dut, name).value = 0
    dut.mode.value = MISSION
    dut.depth.value = 2
    await start(dut, "clock")

    await updates(dut, [1])
    assert position(dut) == 0
    await updates(dut, [1])
    assert position(dut) == 1

    await updates(dut, [1, -1] * 8)
    assert position(dut) == 1, "alternating votes must not step a depth-2 filter"

    await updates(dut, [1] * 30)
    assert position(dut) == 16
    assert int(dut.select.value) == 0
    assert int(dut.position_gray.value) == 16 ^ 8

    await updates(dut, [-1] * 36)
    assert position(dut) == -2
    assert int(dut.select.value) == 14 ^ 7

    dut.depth.value = 3
    await updates(dut, [1, 1])
    assert position(dut) == -2
    await updates(dut, [1])
    assert position(dut) == -1

    dut.mode.value = LOCK
    await updates(dut, [1])
    assert position(dut) == 0, "acquisition steps on every vote"


@only("loop_filter")
async def loop_filter_hold_and_median(dut):
    for name in ("update", "up", "down"):
        getattr(dut, name).value = 0
    dut.mode.value = LOCK
    dut.depth.value = 2
    await start(dut, "clock")

    await updates(dut, [1] * 31)
    assert int(dut.hold.value) == 0, "a slewing loop does not hold"
    await updates(dut, [0] * 33)
    assert int(dut.hold.value) == 1

    # codes visited: 20 updates at +1 step, then 12 at +3 steps; the median is +1
    dut.mode.value = TRAIN
    await updates(dut, [1, 1] + [0] * 18 + [1, 1, 1, 1] + [0] * 8)
    await updates(dut, [0] * 8)
    assert int(dut.settled.value) == 1
    assert position(dut) == 31 + 1


@only("word_slip")
async def word_slip_alignment_and_drift(dut):
    dut.bits.value = 0
    dut.search.value = 0
    dut.clear.value = 0
    dut.wraps.value = 0
    dut.read_pointer.value = 0
    dut.wclk_reset_n.value = 0
    cocotb.start_soon(Clock(dut.rclk, 5, units="ns").start())
    cocotb.start_soon(Clock(dut.wclk, 10, units="ns").start())
    dut.rclk_reset_n.value = 0
    await ClockCycles(dut.rclk, 2)
    dut.rclk_reset_n.value = 1
    dut.wclk_reset_n.value = 1

    # the frame from its fifth bit on, so that the marker starts at bit 3 of an rclk word
    stream = np.resize(harness.FRAME, 64 * 8)[5:]
    dut.search.value = 1
    for index in range(0, len(stream) - 8, 8):
        await FallingEdge(dut.rclk)
        dut.bits.value = sum(int(bit) << k for k, bit in enumerate(stream[index:index + 8]))
        if int(dut.aligned.value):
            break
    else:
        raise AssertionError("no alignment on the training frame")
    assert int(dut.offset.value) == 3

    await FallingEdge(dut.rclk)
    assert int(dut.drift.value) == 0
    dut.wraps.value = 5
    await ClockCycles(dut.rclk, 2)
    assert int(dut.drift.value) == 1
    dut.clear.value = 1
    dut.wraps.value = -4
    await ClockCycles(dut.rclk, 2)
    assert int(dut.drift.value) == 0
    assert int(dut.aligned.value) == 0
    dut.clear.value = 0
    dut.wraps.value = -5
    await ClockCycles(dut.rclk, 2)
    assert int(dut.drift.value) == 1


@only("bbpd")
async def bbpd_votes_against_counts(dut):
    """sign(late - early disagreements) over updates of 1, 2 and 4 words, with gaps in read_valid.

    The votes enter bbpd's input register, so read_valid is given a cycle after its word.
    """
    generator = np.random.default_rng(7)
    dut.enable.value = 0
    dut.read_valid.value = 0
    dut.votes.value = 0
    dut.period.value = 0
    await start(dut, "clock")

    for period, words in ((0, 1), (1, 2), (2, 4), (3, 4)):
        dut.period.value = period
        dut.enable.value = 0
        await FallingEdge(dut.clock)
        dut.enable.value = 1
        difference = seen = 0
        votes = {"up": 0, "down": 0, "none": 0}
        previous = None
        for _ in range(400):
            centre, early, late = (int(x) for x in generator.integers(0, 16, 3))
            # early and late mostly agree with the centre, as near lock
            early = centre ^ (early & int(generator.integers(0, 16)))
            late = centre ^ (late & int(generator.integers(0, 16)))
            dut.votes.value = ((late ^ centre) << 4) | (~(early ^ centre) & 15)
            word = (bin(late ^ centre).count("1") - bin(early ^ centre).count("1"), int(generator.random() > 0.2))
            if previous is None:
                dut.read_valid.value = 0
            else:
                step, valid = previous
                dut.read_valid.value = valid
                await ReadOnly()
                if valid:
                    difference += step
                    seen += 1
                if seen == words:
                    expected = (1, 0) if difference > 0 else (0, 1) if difference < 0 else (0, 0)
                    assert int(dut.update.value) == 1
                    assert (int(dut.up.value), int(dut.down.value)) == expected, f"period {period}"
                    votes["up" if difference > 0 else "down" if difference < 0 else "none"] += 1
                    difference = seen = 0
                else:
                    assert int(dut.update.value) == 0
            previous = word
            await FallingEdge(dut.clock)
        assert min(votes.values()) > 0, f"period {period} saw {votes}"
