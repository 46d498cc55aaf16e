import pathlib

import numpy as np
import pytest

from bench import slicer, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "slicer"
PS = 1e-12


def waves(name):
    return slicer.read_waves(CASES / name)


def test_decision_times_from_each_clock_edge():
    time, (clock, output) = waves("toggles.txt")
    times = slicer.decisions(time, clock, output, 0.9, [0, 1, 0, 1])
    assert times / PS == pytest.approx([120, 150, 130], abs=0.01)


def test_wrong_decision_fails():
    time, (clock, output) = waves("toggles.txt")
    with pytest.raises(slicer.MeasureError, match="wrong decision at clock edge 1"):
        slicer.decisions(time, clock, output, 0.9, [1, 0, 1, 0])


def test_missing_decision_fails():
    time, (clock, output) = waves("toggles.txt")
    stuck = np.where(time > 3.6e-9, 1.8, output)
    with pytest.raises(slicer.MeasureError, match="crosses 0 times after clock edge 2"):
        slicer.decisions(time, clock, stuck, 0.9, [0, 1, 0, 1])


def test_clock_edge_count_must_match():
    time, (clock, output) = waves("toggles.txt")
    with pytest.raises(slicer.MeasureError, match="4 clock edges for 5 decisions"):
        slicer.decisions(time, clock, output, 0.9, [0, 1, 0, 1, 0])


@pytest.mark.parametrize("times", [[120, 150, 90], [150, 120, 90]])
def test_slowest_decision_in_either_order(times):
    assert slicer.slowest(np.array(times) * PS, ["full", "full", "10mv"]) == pytest.approx(
        {"full": 150 * PS, "10mv": 90 * PS})


def test_slowest_needs_a_label_for_each_time():
    with pytest.raises(slicer.MeasureError, match="2 decision times for 3 labels"):
        slicer.slowest([1e-10, 2e-10], ["full", "full", "10mv"])


def test_bits_alternate_through_both_cases():
    schedule = slicer.bits()
    assert [bit for _, bit in schedule] == [0, 1] * slicer.CYCLES
    assert [case for case, _ in schedule] == ["full"] * slicer.CYCLES + ["10mv"] * slicer.CYCLES


def test_data_levels_hold_their_overdrive():
    points = np.array(slicer.data_pwl(1.8).split(), dtype=float).reshape(-1, 2)
    levels = sorted(set(np.round(points[:, 1], 6)))
    assert levels == pytest.approx([0.0, 0.89, 0.91, 1.8])


def test_garbled_file_fails():
    with pytest.raises(slicer.MeasureError, match="not a numeric wrdata file"):
        waves("garbled.txt")


def test_missing_file_fails():
    with pytest.raises(spice.SimulationError, match="was not written"):
        waves("absent.txt")
