import json
import os
import pathlib

import cocotb
from cocotb.triggers import ClockCycles, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import BITS, WCLK_PS, WORD
from model import frontend
from model.params import Slice

TRAIN_BITS = 4096
MISSION_BITS = 2048
DIVIDERS = (0, 1, 2, 3, 3, 2, 1, 0)
DEPTH = 2
ZQ_CYCLES = 6000


@cocotb.test()
async def train(dut):
    """Reset, ZQ from the comparator tables, code load and phase training at one corner's parameters."""
    slice = Slice.from_json(os.environ["TRAIN_PARAMS"])
    tables = harness.ZqTables.from_json(os.environ["TRAIN_ZQ"])
    out = pathlib.Path(os.environ["TRAIN_OUT"])
    log = pathlib.Path(os.environ["TRAIN_LOG"])
    failures = []

    await harness.reset(dut)
    comparator = harness.Comparator(dut, tables)
    cocotb.start_soon(comparator.run())
    waited = await harness.wait_status(dut, "zq_done", ZQ_CYCLES)
    if comparator.error or waited is None:
        failure = comparator.error or f"ZQ not done within {ZQ_CYCLES} word clocks"
        log.write_text(json.dumps({"result": None, "failures": [failure]}, indent=1) + "\n")
        return
    pd_code = await harness.read_register(dut, "ZQ_PD")
    pu_code = await harness.read_register(dut, "ZQ_PU")
    zq_range = harness.status(dut, "zq_range")
    zq_timeout = harness.status(dut, "zq_timeout")

    trim_a, trim_b, vref_code = frontend.chosen_codes(slice)
    await harness.write_register(dut, "VREF", vref_code)
    for bit in range(BITS):
        await harness.write_register(dut, "TRIM0", (trim_b << 2) | trim_a, bit)
    depth = DEPTH if slice.depth is None else slice.depth
    await harness.write_register(dut, "LOOP", (1 << 2) | depth)

    # bit 0 is the lane's bit: its mission data is the lane's PRBS7
    count = TRAIN_BITS + MISSION_BITS
    bits = [harness.traffic(count, seed=0x7F if bit == 0 else 0x11 + 13 * bit, train_bits=TRAIN_BITS)
            for bit in range(BITS)]
    frontends = [frontend.FrontEnd(slice, bits[bit], seed=bit) for bit in range(BITS)]
    now = int(get_sim_time("ps"))
    start_ps = (now // WCLK_PS + 4) * WCLK_PS + WCLK_PS // 2
    periods = (count - 64) // 2
    shared = {key: harness.Shared(getattr(dut, key)) for key in ("rclk", "even", "odd", "early", "late", "read_valid")}
    lanes = [harness.Lane(dut, bit, frontends[bit], start_ps, DIVIDERS[bit], periods, shared) for bit in range(BITS)]
    monitor = harness.Monitor(dut, start_ps, frontends)
    for lane in lanes:
        cocotb.start_soon(lane.run())
    cocotb.start_soon(monitor.run())

    # a loop settles on the median it hands over
    medians = [None] * BITS

    async def handover(bit):
        loop = dut.capture.lane[bit].filter
        await RisingEdge(loop.settled)
        await ReadOnly()
        medians[bit] = 16 * loop.wraps.value.signed_integer + int(loop.code.value)

    for bit in range(BITS):
        cocotb.start_soon(handover(bit))

    await Timer(start_ps - int(get_sim_time("ps")) + 20 * WCLK_PS, "ps")
    await RisingEdge(dut.wclk)
    dut.train_start.value = 1
    await RisingEdge(dut.wclk)
    dut.train_start.value = 0

    limit = TRAIN_BITS // WORD - 32
    if await harness.wait_status(dut, "trained", limit) is None:
        log.write_text(json.dumps({"result": None, "failures": [f"not trained within {limit} word clocks"]}) + "\n")
        return
    if None in medians:
        log.write_text(json.dumps({"result": None, "failures": ["a loop never settled on its median"]}) + "\n")
        return
    loaded = (int(dut.vref_code.value), int(dut.trim_code.value))
    expected = (vref_code, sum(((trim_b << 2) | trim_a) << (4 * bit) for bit in range(BITS)))
    if loaded != expected:
        failures.append(f"codes at the slice {loaded} differ from the written {expected}")
    phases = await harness.read_phases(dut)

    for _ in range(count // WORD + 64):
        if all(lane.done for lane in lanes):
            break
        await RisingEdge(dut.wclk)
    monitor.running = False
    await ClockCycles(dut.wclk, 2)

    sent = [harness.words_of(b) for b in bits]
    last_word = periods * 2 // WORD - 4
    words = harness.check_words(monitor.records, sent, set(range(TRAIN_BITS // WORD, last_word)))
    if words["latency"] is None or words["errors"] or words["change"] or words["stalls"]:
        failures.append(f"mission words: {words['errors']} wrong of {words['compared']}, latency "
                        f"{words['latency']}, change {words['change']}, stalls {words['stalls']}")
    if not words["compared"]:
        failures.append("no mission word compared")
    if sum(lane.jumps for lane in lanes):
        failures.append("select moved by more than one code")

    result = {"pd_code": pd_code, "pu_code": pu_code, "zq_range": zq_range, "zq_timeout": zq_timeout,
              "phase_code": [median % 16 for median in medians], "wraps": [median // 16 for median in medians],
              "depth": depth, "latency_words": words["latency"]}
    record = {"result": result, "failures": failures, "phase_registers": phases, "vref_code": vref_code,
           "trim_a": trim_a, "trim_b": trim_b, "zq_cycles": comparator.strobes, "compared": words["compared"],
           "channel": os.environ.get("TRAIN_CHANNEL")}
    log.write_text(json.dumps(record, indent=1) + "\n")
    if not failures:
        out.write_text(json.dumps(result, indent=1) + "\n")
