import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import rx, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "rx"


def test_offset_above_vref():
    assert rx.offset_mv(CASES / "trip_high.txt", 0.9) == pytest.approx(12.5, abs=0.1)


def test_offset_below_vref():
    assert rx.offset_mv(CASES / "trip_low.txt", 0.9) == pytest.approx(-7.5, abs=0.1)


def test_trip_point_on_falling_curve():
    sweep, (out, _) = rx.read_columns(CASES / "trip_high.txt", 2)
    rising = rx.trip_point(sweep, out, 0.9)
    falling = rx.trip_point(sweep, 1.8 - out, 0.9)
    assert falling == pytest.approx(rising, abs=1e-5)
    assert rising == pytest.approx(1.2365, abs=1e-4)


def test_curve_without_crossing_fails():
    with pytest.raises(spice.SimulationError, match="0 times"):
        rx.offset_mv(CASES / "stuck.txt", 0.9)


def test_curve_with_two_crossings_fails():
    x = np.linspace(0, 1, 11)
    y = np.array([0, 0, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    with pytest.raises(spice.SimulationError, match="3 times"):
        rx.trip_point(x, y, 0.9)


def test_garbled_sweep_fails():
    with pytest.raises(spice.SimulationError, match="garbled.txt"):
        rx.offset_mv(CASES / "garbled.txt", 0.9)


def test_missing_sweep_fails():
    with pytest.raises(spice.SimulationError, match="not written"):
        rx.offset_mv(CASES / "absent.txt", 0.9)


def test_edge_delays_keep_rise_and_fall_apart():
    t, (pad, out) = rx.read_columns(CASES / "edges.txt", 2)
    rise, fall = rx.edge_delays(t, pad, out, 1.224, 0.9, 1e-9)
    assert rise == pytest.approx(40e-12, abs=0.5e-12)
    assert fall == pytest.approx(70e-12, abs=0.5e-12)


def test_edge_delays_need_edges_after_start():
    t, (pad, out) = rx.read_columns(CASES / "edges.txt", 2)
    with pytest.raises(spice.SimulationError, match="fewer than two rising"):
        rx.edge_delays(t, pad, out, 1.224, 0.9, 3.5e-9)
