import dataclasses
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb.utils import get_sim_time

import harness
from harness import BITS, WCLK_PS, WORD, UI_PS
from model.params import Slice

ZQ_CYCLES = 6000
SKEWS_UI = (0.0, 0.35, 0.7, 0.15, 0.5, 0.85, 0.25, 0.6)
DIVIDERS = (0, 1, 2, 3, 3, 2, 1, 0)
TRAIN_BITS = 4096
DEPTH = 2


def record(name, reasons, **figures):
    folder = pathlib.Path(os.environ["LOGIC_RESULTS"])
    result = {"case": name, "passed": not reasons, "reasons": reasons, **figures}
    (folder / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")


def pole_s(loss_db):
    """Time constant of the one pole that loses loss_db at 800 MHz."""
    return np.sqrt(10 ** (loss_db / 10) - 1) / (2 * np.pi * 800e6)


def trace_notes(jitter):
    return [f"{key} {value}" for key, value in sorted(jitter.items())]


def skewed(base):
    ui = base.ui_s
    return [dataclasses.replace(base, launch_s=base.launch_s - skew * ui) for skew in SKEWS_UI]


async def start_zq(dut, tables, resolves=True):
    """Reset, then ZQ with the comparator reading its tables in the interchange format."""
    path = pathlib.Path(os.environ["LOGIC_RESULTS"]) / "zq_tables.json"
    tables.to_json(path)
    tables = harness.ZqTables.from_json(path)
    await harness.reset(dut)
    comparator = harness.Comparator(dut, tables, resolves)
    cocotb.start_soon(comparator.run())
    waited = await harness.wait_status(dut, "zq_done", ZQ_CYCLES)
    return comparator, waited


async def zq_case(dut, name, tables, resolves=True, moved_from=None):
    comparator, waited = await start_zq(dut, tables, resolves)
    reasons = []
    if waited is None:
        record(name, [f"ZQ not done within {ZQ_CYCLES} word clocks"])
        return
    pd_code = await harness.read_register(dut, "ZQ_PD")
    pu_code = await harness.read_register(dut, "ZQ_PU")
    zq_range = harness.status(dut, "zq_range")
    zq_timeout = harness.status(dut, "zq_timeout")
    outputs = (int(dut.pd_code.value), int(dut.pu_code.value))
    if outputs != (pd_code, pu_code):
        reasons.append(f"codes at the legs {outputs} differ from ZQ_PD, ZQ_PU {pd_code}, {pu_code}")

    if resolves:
        expected_pd, expected_pu, expected_range = tables.expected()
        if (pd_code, pu_code) != (expected_pd, expected_pu):
            reasons.append(f"codes {pd_code}, {pu_code}, expected {expected_pd}, {expected_pu}")
        if zq_range != expected_range:
            reasons.append(f"zq_range {zq_range}, expected {int(expected_range)}")
        if zq_timeout:
            reasons.append("zq_timeout set")
        if moved_from is not None and pd_code == moved_from:
            reasons.append(f"pd code {pd_code} did not move from the nominal RZQ's")
    else:
        limit = await harness.read_register(dut, "ZQ_LIMIT")
        expected_pd = expected_pu = harness.RESET_CODE
        if not zq_timeout:
            reasons.append("zq_timeout not set")
        if (pd_code, pu_code) != (expected_pd, expected_pu):
            reasons.append(f"codes {pd_code}, {pu_code}, expected the reset codes {expected_pd}, {expected_pu}")
        if comparator.strobes != limit:
            reasons.append(f"{comparator.strobes} comparator cycles before the time-out, ZQ_LIMIT {limit}")
    record(name, reasons, zq=True, timeout=zq_timeout, pd_code=pd_code, pu_code=pu_code, zq_range=zq_range,
           zq_cycles=comparator.strobes)


async def link_case(dut, name, slices, count, seed, phase_ps=0, jitter=None, write=None, expect_wraps=None,
                    loop=(1 << 2) | DEPTH):
    """ZQ, training and mission mode on eight bits, every word checked by index.

    phase_ps: where the DRAM end starts bit 0 after a wclk rising edge. loop: the LOOP register.

    write: (first bit, last bit) of a write burst, during which read_valid is low and the slicers
    see the slice's own write data half a UI away from the read data's timing.
    """
    reasons = []
    jitter = jitter or {}
    _, waited = await start_zq(dut, harness.ZqTables.analytic())
    if waited is None:
        record(name, [f"ZQ not done within {ZQ_CYCLES} word clocks"])
        return
    await harness.write_register(dut, "LOOP", loop)

    now = int(get_sim_time("ps"))
    start_ps = (now // WCLK_PS + 4) * WCLK_PS + WCLK_PS // 2 + phase_ps
    bits = [harness.traffic(count, seed=0x11 + 13 * bit, train_bits=TRAIN_BITS) for bit in range(BITS)]
    read = None
    write_frontends = [None] * BITS
    if write is not None:
        read = np.ones(count, dtype=bool)
        read[write[0]:write[1]] = False
        write_bits = [harness.traffic(count, seed=0x5A + bit, train_bits=0) for bit in range(BITS)]
        write_frontends = harness.frontends(slices, write_bits, seed + 100, **jitter)
    frontends = harness.frontends(slices, bits, seed, **jitter)

    periods = (count - 64) // 2
    shared = {key: harness.Shared(getattr(dut, key)) for key in ("rclk", "even", "odd", "early", "late", "read_valid")}
    trace = os.environ.get("LOGIC_TRACE")
    lanes = [harness.Lane(dut, bit, frontends[bit], start_ps, DIVIDERS[bit], periods, shared, read=read,
                          write=write_frontends[bit], trace=bool(trace)) for bit in range(BITS)]
    monitor = harness.Monitor(dut, start_ps, frontends)
    for lane in lanes:
        cocotb.start_soon(lane.run())
    cocotb.start_soon(monitor.run())

    await Timer(start_ps - int(get_sim_time("ps")) + 20 * WCLK_PS, "ps")
    await RisingEdge(dut.wclk)
    dut.train_start.value = 1
    await RisingEdge(dut.wclk)
    dut.train_start.value = 0
    waited = await harness.wait_status(dut, "trained", TRAIN_BITS // WORD - 32)
    if waited is None:
        record(name, [f"not trained within {TRAIN_BITS // WORD - 32} word clocks"])
        if trace:
            harness.write_trace(pathlib.Path(trace) / f"{name}.csv", lanes, [f"case {name}, not trained", *trace_notes(jitter)])
        return
    trained_ps = int(get_sim_time("ps"))
    phases = await harness.read_phases(dut)

    check_cycle = TRAIN_BITS // WORD + 12
    last_word = periods * 2 // WORD - 4
    prbs_error = drift = None
    quiet = range(0)
    if write is not None:
        quiet = range(write[0] // WORD - 1, write[1] // WORD + 12)
    for _ in range(count // WORD + 64):
        if all(lane.done for lane in lanes):
            break
        await RisingEdge(dut.wclk)
        cycle = (int(get_sim_time("ps")) - start_ps) // WCLK_PS
        dut.pattern_check.value = int(check_cycle <= cycle < last_word and cycle not in quiet)
        if cycle == last_word - 1:
            prbs_error = harness.status(dut, "prbs_error")
            drift = harness.status(dut, "drift")
    else:
        reasons.append("lanes did not finish")
    monitor.running = False
    await ClockCycles(dut.wclk, 2)

    sent = [harness.words_of(b) for b in bits]
    excluded = set()
    if write is not None:
        excluded = set(range(write[0] // WORD - 1, write[1] // WORD + 2))
    checked = [w for w in range(TRAIN_BITS // WORD - 64, last_word) if w not in excluded]
    words = harness.check_words(monitor.records, sent, set(checked))
    if words["latency"] is None:
        reasons.append("no output word matched the sent words at one latency")
    if words["errors"]:
        reasons.append(f"{words['errors']} of {words['compared']} words wrong")
    if words["change"]:
        reasons.append(f"latency changed by {words['change']} words")
    if words["stalls"]:
        reasons.append(f"{words['stalls']} words stalled")
    if prbs_error is None:
        reasons.append("status not read at the end of the checked words")
    if prbs_error:
        reasons.append("PRBS checker flagged an error")
    if drift:
        reasons.append("drift flag set")
    jumps = sum(lane.jumps for lane in lanes)
    if jumps:
        reasons.append(f"select moved by more than one code {jumps} times")

    wraps = [lane.wraps(trained_ps, start_ps + last_word * WCLK_PS) for lane in lanes]
    forward = min(w[0] for w in wraps)
    backward = min(w[1] for w in wraps)
    if expect_wraps is not None:
        need_forward, need_backward = expect_wraps
        if forward < need_forward or backward < need_backward:
            reasons.append(f"wraps forward {forward}, backward {backward}, below {need_forward}, {need_backward}")

    if write is not None:
        write_ps = [start_ps + write[0] * UI_PS, start_ps + write[1] * UI_PS + 20 * UI_PS]
        for lane in lanes:
            before, after = lane.position_at(write_ps[0]), lane.position_at(write_ps[1])
            if before != after:
                reasons.append(f"bit {lane.bit} moved from {before} to {after} during the write")
        pushes = min(abs(sum((v > 0) - (v < 0) for v in lane.write_votes)) for lane in lanes)
        if pushes < 2 * DEPTH:
            reasons.append(f"the write data would move a free loop by only {pushes} updates")

    if trace:
        notes = [f"case {name}", *trace_notes(jitter), f"trained at bit {(trained_ps - start_ps) / UI_PS:.3f}",
                 f"PHASE0..7 at training as (code, wraps) {phases}"]
        harness.write_trace(pathlib.Path(trace) / f"{name}.csv", lanes, notes)
    record(name, reasons, latency=words["latency"], latency_ns=harness.latency_ns(monitor, words["first"]), change=words["change"], stalls=words["stalls"],
           compared=words["compared"], errors=words["errors"], wrong=words["wrong"], rollovers_up=forward, rollovers_down=backward,
           phases=phases, trained_cycle=(trained_ps - start_ps) // WCLK_PS)


@cocotb.test()
async def reset(dut):
    before = harness.unknown_outputs(dut)
    await harness.reset(dut)
    during = harness.unknown_outputs(dut)
    await ClockCycles(dut.wclk, 8)
    after = harness.unknown_outputs(dut)
    reasons = []
    if not before:
        reasons.append("no output was unknown before reset, so the check sees nothing")
    unknown = sorted(set(during) | set(after))
    if unknown:
        reasons.append(f"unknown after reset: {', '.join(unknown)}")
    record("reset", reasons, unknowns=len(unknown), unknown_before=len(before))


@cocotb.test()
async def loop_latency(dut):
    """rclk edges from the one that latches the last word of an update to the select change.

    An update every rclk word at depth 1. In bits, the word's last bit lies one bit before its rclk
    edge, and phase_mux applies a new select from the ck period after its retime (two bits).
    """
    _, waited = await start_zq(dut, harness.ZqTables.analytic())
    if waited is None:
        record("loop_latency", [f"ZQ not done within {ZQ_CYCLES} word clocks"])
        return
    await harness.write_register(dut, "LOOP", 1)
    dut.train_start.value = 1
    await RisingEdge(dut.wclk)
    dut.train_start.value = 0

    centre = 0b0101
    half_ps = 2500

    async def cycle(late):
        dut.rclk.value = 0xFF
        await Timer(half_ps, "ps")
        dut.rclk.value = 0
        dut.read_valid.value = 0xFF
        for name, value in (("even", centre), ("odd", ~centre & 15), ("early", centre), ("late", late)):
            getattr(dut, name).value = int(f"{value:04b}" * BITS, 2)
        await Timer(half_ps, "ps")

    for _ in range(64):
        await cycle(centre)
    before = int(dut.select.value) & 15
    await cycle(~centre & 15)
    edges = None
    for count in range(8):
        await cycle(centre)
        if int(dut.select.value) & 15 != before:
            edges = count
            break
    reasons = []
    if edges is None:
        reasons.append("select never moved on four late votes")
        bits = None
    else:
        bits = 8 * edges + 3
        if bits > 16:
            reasons.append(f"loop latency {bits} bits, above the 16 of the tracking budget")
    record("loop_latency", reasons, loop_latency_rclk=edges, loop_latency_bits=bits)


@cocotb.test()
async def zq_pass(dut):
    await zq_case(dut, "zq_pass", harness.ZqTables.analytic())


@cocotb.test()
async def zq_rzq_open(dut):
    await zq_case(dut, "zq_rzq_open", harness.ZqTables.analytic(rzq=float("inf")))


@cocotb.test()
async def zq_no_valid(dut):
    await zq_case(dut, "zq_no_valid", harness.ZqTables.analytic(), resolves=False)


@cocotb.test()
async def zq_legs_short(dut):
    strongest = 140.0 + 6200.0 / 127
    await zq_case(dut, "zq_legs_short", harness.ZqTables.analytic(scale=1.04 * harness.RZQ / strongest))


@cocotb.test()
async def zq_rzq_high(dut):
    nominal_pd, _, _ = harness.ZqTables.analytic().expected()
    await zq_case(dut, "zq_rzq_high", harness.ZqTables.analytic(rzq=1.025 * harness.RZQ), moved_from=nominal_pd)


@cocotb.test()
async def train_short(dut):
    await link_case(dut, "train_short", skewed(Slice.single_pole(pole_s(3.0))), 6144, seed=1)


@cocotb.test()
async def train_long(dut):
    await link_case(dut, "train_long", skewed(Slice.single_pole(pole_s(8.0))), 6144, seed=2, phase_ps=2500)


@cocotb.test()
async def drift_up(dut):
    await link_case(dut, "drift_up", skewed(Slice.nominal()), 10240, seed=3, phase_ps=5000, jitter={"drift_ui_per_bit": 0.8e-3},
                    expect_wraps=(3, 0))


@cocotb.test()
async def drift_down(dut):
    await link_case(dut, "drift_down", skewed(Slice.nominal()), 10240, seed=4, phase_ps=7500, jitter={"drift_ui_per_bit": -0.8e-3},
                    expect_wraps=(0, 3))


@cocotb.test()
async def loop_m32_d3(dut):
    await link_case(dut, "loop_m32_d3", skewed(Slice.nominal()), 8192, seed=7, phase_ps=3750,
                    jitter={"drift_ui_per_bit": 0.5e-3}, loop=(2 << 2) | 3)


@cocotb.test()
async def jitter_50mhz(dut):
    await link_case(dut, "jitter_50mhz", skewed(Slice.nominal()), 8192, seed=5, phase_ps=1250,
                    jitter={"sj_uipp": 0.15, "sj_hz": 50e6, "rj_ui": 5 / UI_PS})


@cocotb.test()
async def read_write_read(dut):
    await link_case(dut, "read_write_read", skewed(Slice.nominal()), 7168, seed=6, phase_ps=8750, write=(5120, 5632))
