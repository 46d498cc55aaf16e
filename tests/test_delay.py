import pathlib

import numpy as np
import pytest

from bench import delay, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "delay"
LEVEL = 0.9


def taps(name):
    return delay.read_taps(CASES / name)


def test_known_delays_of_both_cells():
    time, (tap_e, tap_c, tap_l) = taps("taps.txt")
    rising, falling = delay.edge_delays(time, tap_e, tap_c, LEVEL)
    assert rising == pytest.approx(150e-12, abs=0.1e-12)
    assert falling == pytest.approx(170e-12, abs=0.1e-12)
    rising, falling = delay.edge_delays(time, tap_c, tap_l, LEVEL)
    assert rising == pytest.approx(160e-12, abs=0.1e-12)
    assert falling == pytest.approx(140e-12, abs=0.1e-12)


def test_interval_is_the_mean_in_ui():
    time, (tap_e, tap_c, tap_l) = taps("taps.txt")
    assert delay.interval_ui(time, tap_e, tap_c, LEVEL) == pytest.approx(0.256, abs=1e-4)
    assert delay.interval_ui(time, tap_c, tap_l, LEVEL) == pytest.approx(0.240, abs=1e-4)
    assert delay.interval_ui(time, tap_e, tap_l, LEVEL) == pytest.approx(0.496, abs=1e-4)


def test_crossings_carry_direction():
    time, (tap_e, _, _) = taps("taps.txt")
    moments, senses = delay.crossings(time, tap_e, LEVEL)
    assert moments == pytest.approx([1.0e-9, 1.625e-9, 2.5e-9, 3.75e-9], abs=0.1e-12)
    assert list(senses) == [1, -1, 1, -1]


def test_inverted_edge_fails():
    time, (tap_e, tap_c, _) = taps("taps_inverted.txt")
    with pytest.raises(delay.MeasureError, match="opposite way"):
        delay.edge_delays(time, tap_e, tap_c, LEVEL)


def test_taps_given_in_reverse_fail():
    time, (tap_e, tap_c, _) = taps("taps.txt")
    with pytest.raises(delay.MeasureError, match="does not fall between"):
        delay.edge_delays(time, tap_c, tap_e, LEVEL)


def test_missing_output_edge_fails():
    time, (tap_e, tap_c, _) = taps("taps.txt")
    stuck = np.where(time > 3.5e-9, tap_c[time <= 3.5e-9][-1], tap_c)
    with pytest.raises(delay.MeasureError, match="4 crossings before the cell but 3"):
        delay.edge_delays(time, tap_e, stuck, LEVEL)


def test_single_direction_fails():
    time = np.array([0.0, 1e-9, 1.1e-9, 2e-9])
    before = np.array([0.0, 0.0, 1.8, 1.8])
    after = np.array([0.0, 0.0, 0.0, 1.8])
    with pytest.raises(delay.MeasureError, match="rising and one falling"):
        delay.edge_delays(time, before, after, LEVEL)


def test_garbled_file_fails():
    with pytest.raises(delay.MeasureError, match="not a numeric wrdata file"):
        taps("taps_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(spice.SimulationError, match="was not written"):
        taps("absent.txt")


def test_time_running_backwards_fails():
    time, (tap_e, tap_c, _) = taps("taps.txt")
    with pytest.raises(delay.MeasureError, match="rise strictly"):
        delay.edge_delays(time[::-1], tap_e, tap_c, LEVEL)
