import pathlib

import numpy as np
import pytest

from bench import phase

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "phase"
PS = 1e-12


def waves(name):
    return phase.read_waveforms(CASES / name, ["ck", "ckb"])


def test_crossings_land_on_the_edge_centres():
    time, wave = waves("pulses.txt")
    rising = phase.crossings(time, wave["ck"], 0.9, True)
    falling = phase.crossings(time, wave["ck"], 0.9, False)
    assert rising / PS == pytest.approx([150, 1400, 2650], abs=0.01)
    assert falling / PS == pytest.approx([775, 1600, 3275], abs=0.01)


def test_pulse_widths_find_each_runt():
    time, wave = waves("pulses.txt")
    high, low = phase.pulse_widths(time, wave["ck"], 0.9)
    assert high / PS == pytest.approx([625, 200, 625], abs=0.01)
    assert low / PS == pytest.approx([625, 1050], abs=0.01)
    high, low = phase.pulse_widths(time, wave["ckb"], 0.9)
    assert high / PS == pytest.approx([625, 625, 1100], abs=0.01)
    assert low / PS == pytest.approx([625, 150], abs=0.01)


def test_pulse_widths_after_start_skip_earlier_edges():
    time, wave = waves("pulses.txt")
    high, low = phase.pulse_widths(time, wave["ck"], 0.9, start=1500 * PS)
    assert high / PS == pytest.approx([625], abs=0.01)
    assert low / PS == pytest.approx([1050], abs=0.01)


def edge_table(name):
    table = np.loadtxt(CASES / name, ndmin=2)
    return table[:, 0], table[:, 1].astype(int)


def ideal_mux(arrivals, taps, lead, delay=250 * PS, skew=None):
    """ck and ckb rising edges of a selector that takes the select lead before each ck edge.

    taps maps each code to the tap that it selects, and skew adds a delay per code to ckb.
    """
    times = np.array([time + phase.EDGE / 2 for time, _ in arrivals])
    codes = [0] + [code for _, code in arrivals]
    code = 0
    edge = phase.TDLL + delay + taps[0] * phase.STEP + phase.PERIOD
    ck, ckb = [], []
    while edge < arrivals[-1][0] + 3 * phase.PERIOD:
        ck.append(edge)
        ckb.append(edge + phase.UI + (skew[code] if skew else 0))
        code = codes[np.searchsorted(times, edge - lead)]
        base = phase.TDLL + delay + taps[code] * phase.STEP
        edge = base + np.ceil((edge + phase.UI - base) / phase.PERIOD) * phase.PERIOD
    return np.array(ck), np.array(ckb)


def test_linearity_of_a_ramp_counts_the_wrap():
    edges, codes = edge_table("edges_ramp.txt")
    inl, dnl, each = phase.linearity(edges, codes, 1000 * PS)
    assert inl == pytest.approx(15 / 625, rel=1e-3)
    assert dnl == pytest.approx(15 / 625, rel=1e-3)
    assert each[0] == pytest.approx(0, abs=1e-9)
    assert each[15] == pytest.approx(15 / 625, rel=1e-3)


def test_linearity_fails_without_every_code():
    edges, codes = edge_table("edges_ramp.txt")
    with pytest.raises(phase.MeasureError, match=r"codes \[7\]"):
        phase.linearity(edges[codes != 7], codes[codes != 7], 1000 * PS)


def test_linearity_fails_on_a_code_that_is_no_select_code():
    edges, codes = edge_table("edges_ramp.txt")
    codes[3] = 16
    with pytest.raises(phase.MeasureError, match=r"codes \[16\] are not select codes"):
        phase.linearity(edges, codes, 1000 * PS)


def test_swapped_pair_reads_a_step_of_inl():
    edges, codes = edge_table("edges_ramp.txt")
    swapped = np.where(codes == 5, 6, np.where(codes == 6, 5, codes))
    inl, dnl, each = phase.linearity(edges, swapped, 1000 * PS)
    assert each[5] == pytest.approx((78.125 + 6) / 625, rel=1e-3)
    assert each[6] == pytest.approx((-78.125 + 5) / 625, rel=1e-3)
    assert inl > 0.1
    assert dnl > 0.2


@pytest.mark.parametrize("late", [range(16), range(1, 16)])
def test_one_step_slip_reads_a_step_of_inl(late):
    edges, codes = edge_table("edges_grid.txt")
    slipped = edges + np.isin(codes, list(late)) * phase.STEP
    inl, _, each = phase.linearity(slipped, codes, 1000 * PS)
    assert inl == pytest.approx(0.125, rel=1e-6)
    assert each[15] == pytest.approx(0.125, rel=1e-6)


@pytest.mark.parametrize("bumps, expected", [({3: 10, 9: -14}, -14), ({3: 14, 9: -10}, 14)])
def test_inl_is_the_largest_deviation_of_either_sign(bumps, expected):
    edges, codes = edge_table("edges_grid.txt")
    for code, shift in bumps.items():
        edges = edges + (codes == code) * shift * PS
    inl, _, each = phase.linearity(edges, codes, 1000 * PS)
    assert inl == pytest.approx(abs(expected) / 625, rel=1e-6)
    assert each[3] == pytest.approx(bumps[3] / 625, rel=1e-6)
    assert each[9] == pytest.approx(bumps[9] / 625, rel=1e-6)


def test_edges_carry_the_code_that_the_schedule_applied():
    arrivals = [(2.0e-9, 1), (3.45e-9, 2)]
    edges = np.array([1.1, 2.35, 3.6, 4.93, 6.26]) * 1e-9
    assert phase.applied_codes(edges, arrivals).tolist() == [0, 0, 1, -1, 2]
    assert phase.applied_codes(edges, arrivals, first=4).tolist() == [4, 4, 1, -1, 2]


def test_edge_that_breaks_the_period_carries_no_code():
    edges = np.array([1.1, 2.35, 2.6, 3.6]) * 1e-9
    assert phase.applied_codes(edges, [(5e-9, 1)]).tolist() == [0, 0, -1, -1]


def test_arrivals_out_of_order_fail():
    with pytest.raises(phase.MeasureError, match="time order"):
        phase.applied_codes(np.array([1e-9]), [(3e-9, 1), (2e-9, 2)])


@pytest.mark.parametrize("lead", [-30 * PS, 100 * PS, 250 * PS])
def test_schedule_and_ideal_selector_give_no_inl(lead):
    arrivals = phase.schedule()
    ck, ckb = ideal_mux(arrivals, list(range(16)), lead)
    codes = phase.applied_codes(ck, arrivals)
    inl, dnl, _ = phase.linearity(ck, codes, ck[0])
    assert inl < 1e-9 and dnl < 1e-9
    assert np.sum(codes >= 0) >= 32
    assert max(abs(value) for value in phase.skews(ck, codes, ckb).values()) < 1e-15


@pytest.mark.parametrize("taps", [
    [0, 1, 2, 3, 4, 6, 5, 7, 8, 9, 10, 11, 12, 13, 14, 15],
    [0] + list(range(2, 16)) + [0],
])
def test_schedule_catches_a_faulty_selector(taps):
    arrivals = phase.schedule()
    ck, _ = ideal_mux(arrivals, taps, 100 * PS)
    inl, _, _ = phase.linearity(ck, phase.applied_codes(ck, arrivals), ck[0])
    assert inl == pytest.approx(0.125, rel=1e-6)


@pytest.mark.parametrize("name, expected", [("skew_early_late.txt", -8), ("skew_late_early.txt", 8)])
def test_worst_skew_keeps_its_sign(name, expected):
    time, wave = waves(name)
    ck = phase.crossings(time, wave["ck"], 0.9, True)
    ckb = phase.crossings(time, wave["ckb"], 0.9, True)
    per_code = phase.skews(ck, np.array([0, 4]), ckb)
    assert sorted(per_code) == [0, 4]
    assert phase.worst(per_code.values()) / PS == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("skew, expected", [
    ({5: 78.125, 6: -78.125}, 78.125),
    (dict.fromkeys(range(16), 78.125), 78.125),
    ({2: 5, 11: -8}, -8),
    ({2: 8, 11: -5}, 8),
])
def test_skew_per_code_follows_the_schedule(skew, expected):
    arrivals = phase.schedule()
    per_code = {code: skew.get(code, 0) * PS for code in range(16)}
    ck, ckb = ideal_mux(arrivals, list(range(16)), 100 * PS, skew=per_code)
    measured = phase.skews(ck, phase.applied_codes(ck, arrivals), ckb)
    assert sorted(measured) == list(range(16))
    for code in range(16):
        assert measured[code] == pytest.approx(per_code[code], abs=1e-15)
    assert abs(phase.worst(measured.values())) / PS == pytest.approx(abs(expected), abs=1e-3)
    if len(skew) == 2:
        assert phase.worst(measured.values()) / PS == pytest.approx(expected, abs=1e-3)


def swept(taps, skew=None, tdll=3e-9):
    arrivals = phase.sweep(tdll)
    shifted = [(time - tdll + phase.TDLL, code) for time, code in arrivals]
    ck, ckb = ideal_mux(shifted, taps, 100 * PS, skew=skew)
    return ck - phase.TDLL + tdll, ckb - phase.TDLL + tdll, arrivals


def test_edge_table_gives_delay_plus_code_steps():
    ck, ckb, arrivals = swept(list(range(16)))
    table = phase.edge_table(ck, ckb, arrivals, 3e-9)
    assert np.array(table["ck_s"]) / PS == pytest.approx(250 + np.arange(16) * 78.125, abs=1e-6)
    assert np.array(table["ckb_s"]) / PS == pytest.approx(250 + 625 + np.arange(16) * 78.125, abs=1e-6)
    assert table["inl_ui"] < 1e-9 and table["dnl_ui"] < 1e-9 and table["skew_ui"] < 1e-9


def test_edge_table_keeps_a_swapped_pair_and_a_skew():
    taps = [0, 1, 2, 3, 4, 6, 5, 7, 8, 9, 10, 11, 12, 13, 14, 15]
    ck, ckb, arrivals = swept(taps, skew={code: (-6 if code == 9 else 4 if code == 2 else 0) * PS for code in range(16)})
    table = phase.edge_table(ck, ckb, arrivals, 3e-9)
    assert table["ck_s"][5] / PS == pytest.approx(250 + 6 * 78.125, abs=1e-6)
    assert table["ck_s"][6] / PS == pytest.approx(250 + 5 * 78.125, abs=1e-6)
    assert table["inl_ui"] == pytest.approx(0.125, rel=1e-6)
    assert table["skew_ui"] == pytest.approx(6 / 625, rel=1e-6)
    assert (table["ckb_s"][9] - table["ck_s"][9]) / PS == pytest.approx(625 - 6, abs=1e-6)


def test_edge_table_fails_without_settled_edges():
    ck, ckb, arrivals = swept(list(range(16)))
    with pytest.raises(phase.MeasureError, match="settled ck edges"):
        phase.edge_table(ck[ck > arrivals[0][0] - 0.5 * phase.PERIOD], ckb, arrivals, 3e-9)


def test_skew_fails_without_a_ckb_edge():
    time, wave = waves("skew_early_late.txt")
    ck = phase.crossings(time, wave["ck"], 0.9, True)
    with pytest.raises(phase.MeasureError, match="no ckb edge"):
        phase.skews(ck, np.array([0, 4]), np.array([]))


def test_skew_fails_without_a_known_code():
    time, wave = waves("skew_early_late.txt")
    ck = phase.crossings(time, wave["ck"], 0.9, True)
    with pytest.raises(phase.MeasureError, match="no ck edge carries a known code"):
        phase.skews(ck, np.array([-1, -1]), ck + 625 * PS)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a numeric table"),
    ("truncated.txt", "not a numeric table"),
    ("absent.txt", "does not exist"),
])
def test_bad_waveform_files_fail(name, message):
    with pytest.raises(phase.MeasureError, match=message):
        waves(name)


def test_wrong_vector_count_fails():
    with pytest.raises(phase.MeasureError, match="expected 6 columns"):
        phase.read_waveforms(CASES / "pulses.txt", ["ck", "ckb", "extra"])


def test_schedule_sweeps_the_arrival_over_a_period():
    arrivals = phase.schedule()
    codes = [code for _, code in arrivals]
    assert codes[:16] == list(range(1, 16)) + [0]
    assert codes[16:] == list(range(15, -1, -1))
    for sweep in (arrivals[:16], arrivals[16:]):
        previous = codes[15] if sweep is arrivals[16:] else 0
        offsets = []
        for time, code in sweep:
            offsets.append(round((time - phase.TDLL - previous * phase.STEP) % phase.PERIOD / phase.STEP) % 16)
            previous = code
        assert sorted(offsets) == list(range(16))
    spacing = np.diff([time for time, _ in arrivals])
    unsure = phase.UNSURE_BEFORE + phase.UNSURE_AFTER
    assert np.all(spacing[:16] >= phase.PERIOD + phase.STEP + unsure)
    assert np.all(spacing[16:] >= phase.PERIOD + unsure)


def test_model_sweep_clocks_one_edge_a_code():
    arrivals = phase.sweep(3e-9)
    ck, ckb = ideal_mux([(time - 3e-9 + phase.TDLL, code) for time, code in arrivals], list(range(16)), 100 * PS)
    codes = phase.applied_codes(ck, [(time - 3e-9 + phase.TDLL, code) for time, code in arrivals])
    assert [code for _, code in arrivals] == list(range(1, 16))
    assert codes.tolist()[:phase.SWEEP_SETTLE + 16] == [0] * (phase.SWEEP_SETTLE + 1) + list(range(1, 16))
    assert [(time - 3e-9) % phase.PERIOD for time, _ in arrivals][:2] == pytest.approx(
        [phase.UI, phase.UI + phase.STEP], abs=1e-15)


def test_flat_clock_has_no_pulse():
    time, wave = waves("pulses.txt")
    with pytest.raises(phase.MeasureError, match="no complete pulse"):
        phase.pulse_widths(time, wave["ck"], 0.9, start=3000 * PS)


def test_clock_input_keeps_only_the_gates_on_the_pin():
    text = phase.clock_input((CASES / "cells.txt").read_text(), "deser4", "ck")
    lines = text.splitlines()
    assert lines[0] == ".subckt deser4_ck_input ck vdd vss"
    assert lines[-1] == ".ends deser4_ck_input"
    assert [line.split()[0] for line in lines[1:-1]] == ["xckn_p", "xckn_n", "xff"]
    assert "ad=0.29" in lines[2] and "input inverter" not in lines[1]


def test_clock_input_fails_without_a_gate_on_the_pin():
    with pytest.raises(phase.MeasureError, match="no device of div4"):
        phase.clock_input((CASES / "cells.txt").read_text(), "div4", "ck")
    with pytest.raises(phase.MeasureError, match="no device of slicer"):
        phase.clock_input((CASES / "cells.txt").read_text(), "slicer", "clk")


def test_runts_are_measured_where_they_turn_back():
    time, wave = waves("runts.txt")
    assert sorted(phase.runts(time, wave["ck"], 0.36, 0.9, 1.44) / PS) == pytest.approx([100, 140], abs=0.01)
    assert phase.runts(time, wave["ckb"], 0.36, 0.9, 1.44) / PS == pytest.approx([140], abs=0.01)
    assert len(phase.runts(time, wave["ck"], 0.36, 0.9, 1.44, start=2500 * PS)) == 0
    high, low = phase.pulse_widths(time, wave["ck"], 0.9)
    assert high / PS == pytest.approx([1200], abs=0.01)


def test_clean_clock_has_no_runt():
    time, wave = waves("pulses.txt")
    assert len(phase.runts(time, wave["ck"], 0.36, 0.9, 1.44)) == 0
    assert len(phase.runts(time, wave["ckb"], 0.36, 0.9, 1.44)) == 0


def started(bad_periods, periods=10, delay=270 * PS, origin=3025 * PS):
    """ck and ckb rising edges of a selector on code 0 that starts with ck and ckb swapped for bad_periods."""
    ck, ckb = [], []
    for period in range(periods):
        edge = origin + delay + period * phase.PERIOD
        if period < bad_periods:
            ck.append(edge + phase.UI)
            ckb.append(edge)
        else:
            ck.append(edge)
            ckb.append(edge + phase.UI)
    return np.array(ck), np.array(ckb)


@pytest.mark.parametrize("bad", [0, 1, 2, 4])
def test_startup_counts_the_swapped_periods(bad):
    ck, ckb = started(bad)
    assert phase.startup_periods(ck, ckb, 3025 * PS) == bad


def test_startup_of_a_pair_swapped_throughout_fails():
    ckb, ck = started(0)
    with pytest.raises(phase.MeasureError, match="not in order"):
        phase.startup_periods(ck, ckb, 3025 * PS)


def test_startup_fails_when_too_few_edges_settle():
    ck, ckb = started(8)
    with pytest.raises(phase.MeasureError, match="only 1 ck edges in order"):
        phase.startup_periods(ck, ckb, 3025 * PS)


def test_startup_fails_on_a_clock_that_never_settles():
    ck, ckb = started(0)
    ck[1::2] += 3 * phase.STEP
    with pytest.raises(phase.MeasureError, match="not in order"):
        phase.startup_periods(ck, ckb, 3025 * PS)


def test_extra_ckb_edge_breaks_the_order():
    ck, ckb = started(0, periods=12)
    ckb = np.sort(np.append(ckb, ck[6] + 0.3 * phase.UI))
    assert phase.startup_periods(ck, ckb, 3025 * PS) == 7


def test_late_ck_edge_after_its_tap_is_not_in_order():
    ck, ckb = started(0, delay=700 * PS)
    with pytest.raises(phase.MeasureError, match="not in order"):
        phase.startup_periods(ck, ckb, 3025 * PS)


def test_settled_edges_keep_the_run_after_the_last_fault():
    ck, ckb = started(0)
    ck[3] += 2 * phase.STEP
    assert phase.settled_edges(ck, ckb, 3025 * PS) == pytest.approx(ck[4:-1])


def test_initial_state_of_the_swapped_start():
    lines = phase.initial_state(phase.STATES["swapped"], 1.8).splitlines()
    levels = {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}
    assert len(levels) == 32
    assert [levels[f"xmux.en{k}_r"] for k in range(4)] == [0, 1.8, 1.8, 1.8]
    assert [levels[f"xmux.gs{k}_r"] for k in range(4)] == [1.8, 1.8, 1.8, 0]
    assert [levels[f"xmux.gs{k}_rb"] for k in range(4)] == [0, 0, 0, 1.8]
    assert [levels[f"xmux.s{bit}_s"] for bit in range(4)] == [0, 0, 1.8, 1.8]
    assert [levels[f"xmux.s{bit}_m"] for bit in range(4)] == [1.8, 1.8, 0, 0]


def test_balanced_initial_state_sits_at_half_the_supply():
    lines = phase.initial_state(phase.STATES["balanced"], 1.8).splitlines()
    assert len(lines) == 32 and all(line.endswith("=0.9") for line in lines)


def test_sweep_waits_for_the_start_up_limit_and_the_settled_edges():
    ck, ckb = started(phase.STARTUP_LIMIT, periods=phase.SWEEP_SETTLE + 2, origin=3e-9 + phase.EDGE / 2)
    first = phase.sweep(3e-9)[0]
    settled = phase.settled_code_zero(ck, ckb, [first], 3e-9)
    assert len(settled) == phase.SWEEP_SETTLE + 1 - phase.STARTUP_LIMIT >= phase.SETTLED
    assert settled[0] == pytest.approx(3e-9 + phase.EDGE / 2 + 270 * PS + phase.STARTUP_LIMIT * phase.PERIOD)
