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


def test_linearity_of_a_ramp_counts_the_wrap():
    edges = np.loadtxt(CASES / "edges_ramp.txt")
    inl, dnl, each = phase.linearity(edges, 1000 * PS)
    assert inl == pytest.approx(7.5 / 625, rel=1e-3)
    assert dnl == pytest.approx(15 / 625, rel=1e-3)
    assert each[0] == pytest.approx(-7.5 / 625, rel=1e-3)
    assert each[15] == pytest.approx(7.5 / 625, rel=1e-3)


def test_linearity_fails_without_every_code():
    edges = np.loadtxt(CASES / "edges_ramp.txt")
    codes, _ = phase.code_offsets(edges, 1000 * PS)
    with pytest.raises(phase.MeasureError, match=r"codes \[7\]"):
        phase.linearity(edges[codes != 7], 1000 * PS)


@pytest.mark.parametrize("name, expected", [("skew_early_late.txt", -8), ("skew_late_early.txt", 8)])
def test_worst_skew_keeps_its_sign(name, expected):
    time, wave = waves(name)
    ck = phase.crossings(time, wave["ck"], 0.9, True)
    ckb = phase.crossings(time, wave["ckb"], 0.9, True)
    per_code = phase.skews(ck, ckb, 1000 * PS)
    assert sorted(per_code) == [0, 4]
    assert phase.worst(per_code.values()) / PS == pytest.approx(expected, abs=0.01)


def test_skew_fails_without_a_ckb_edge():
    time, wave = waves("skew_early_late.txt")
    ck = phase.crossings(time, wave["ck"], 0.9, True)
    with pytest.raises(phase.MeasureError, match="no ckb edge"):
        phase.skews(ck, np.array([]), 1000 * PS)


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
    previous = 0
    offsets = []
    for time, code in arrivals[:16]:
        offsets.append(round((time - phase.TDLL - previous * phase.STEP) % phase.PERIOD / phase.STEP) % 16)
        previous = code
    assert sorted(offsets) == list(range(16))
    spacing = np.diff([time for time, _ in arrivals])
    assert np.all(spacing[:16] >= phase.PERIOD + phase.STEP + 2 * phase.APERTURE)
    assert np.all(spacing[16:] >= phase.PERIOD + 2 * phase.APERTURE)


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
