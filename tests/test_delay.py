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


def test_interval_is_the_worse_edge_in_ui():
    time, (tap_e, tap_c, tap_l) = taps("taps.txt")
    assert delay.interval_ui(time, tap_e, tap_c, LEVEL) == pytest.approx(0.272, abs=1e-4)
    assert delay.interval_ui(time, tap_c, tap_l, LEVEL) == pytest.approx(0.224, abs=1e-4)
    assert delay.interval_ui(time, tap_e, tap_l, LEVEL) == pytest.approx(0.496, abs=1e-4)


def test_interval_of_inverted_taps_keeps_the_worse_edge():
    time, (tap_e, tap_c, tap_l) = taps("taps.txt")
    assert delay.interval_ui(time, 1.8 - tap_e, 1.8 - tap_c, LEVEL) == pytest.approx(0.272, abs=1e-4)
    assert delay.interval_ui(time, 1.8 - tap_c, 1.8 - tap_l, LEVEL) == pytest.approx(0.224, abs=1e-4)


@pytest.mark.parametrize("rising, falling, expected", [
    (0.20, 0.28, 0.20), (0.28, 0.20, 0.20),
    (0.22, 0.31, 0.31), (0.31, 0.22, 0.31),
    (0.20, 0.30, 0.20), (0.30, 0.20, 0.20),
    (0.26, 0.27, 0.27), (0.23, 0.24, 0.23),
])
def test_worse_edge_in_both_orders(rising, falling, expected):
    assert delay.worse_edge(rising, falling) == expected


RISE = [0.16, 0.20, 0.245, 0.29]
FALL = [0.22, 0.27, 0.29, 0.33]


@pytest.mark.parametrize("rising, falling", [(RISE, FALL), (FALL, RISE)])
def test_trim_follows_the_worse_edge(rising, falling):
    # the mean of the two edges would take code 1 (0.235 ui against 0.2675 ui at code 2)
    assert delay.choose_trim([value * delay.UI for value in rising], [value * delay.UI for value in falling]) == 2


def test_trim_takes_the_lower_code_on_a_tie():
    table = [value * delay.UI for value in (0.15, 0.22, 0.28, 0.35)]
    assert delay.choose_trim(table, table) == 1


@pytest.mark.parametrize("rising, message", [
    ([0.16, 0.25, 0.245, 0.29], "rising delays do not rise"),
    ([0.16, 0.20, 0.245], "3 entries"),
    ([0.16, float("nan"), 0.245, 0.29], "not a positive number"),
])
def test_bad_trim_table_fails(rising, message):
    with pytest.raises(delay.MeasureError, match=message):
        delay.choose_trim([value * delay.UI for value in rising], [value * delay.UI for value in FALL])


def fake_line(calls):
    """Runs in which cell a's delays depend on its own code only and cell b's on both codes."""
    def run(where, name, pairs):
        calls.append((name, list(pairs)))
        found = {}
        for code_a, code_b in pairs:
            a = (0.15 + 0.04 * code_a) * delay.UI
            b = (0.19 + 0.035 * code_b + 0.01 * code_a) * delay.UI
            found[code_a, code_b] = {"a": (a, a + 0.01 * delay.UI), "b": (b, b - 0.01 * delay.UI),
                                     "power": 1e-4 * (code_a + code_b)}
        return found
    return run


def test_search_reads_each_cell_from_its_own_table():
    calls = []
    found = delay.search(None, fake_line(calls))
    assert found["trim_a"] == 2
    assert calls[0] == ("delay_codes", [(0, 0), (1, 1), (2, 2), (3, 3)])
    assert calls[1] == ("delay_trim_b", [(2, 0), (2, 1), (2, 3)])
    assert [value / delay.UI for value in found["a"][0]] == pytest.approx([0.15, 0.19, 0.23, 0.27])
    assert [value / delay.UI for value in found["b"][0]] == pytest.approx([0.21, 0.245, 0.28, 0.315])
    assert [value / delay.UI for value in found["b"][1]] == pytest.approx([0.20, 0.235, 0.27, 0.305])
    assert found["trim_b"] == 1
    assert found["chosen"]["power"] == pytest.approx(3e-4)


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
