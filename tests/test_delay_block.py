import pathlib
import shutil

import pytest

from bench import delay, delay_block, spice
from model.link import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "delay"
LEVEL = 0.9
UI = delay_block.UI


def runs(folder, names):
    """Copy tap files of the line bench's cases into folder under the names that the runs of these code pairs write."""
    for pair, case in names.items():
        shutil.copy(CASES / case, folder / f"a{pair[0]}_b{pair[1]}.txt")


def test_known_delays_of_both_cells(tmp_path):
    runs(tmp_path, {(1, 2): "taps.txt"})
    found = delay.measure(tmp_path, [(1, 2)], LEVEL)
    assert found[1, 2]["a"] == pytest.approx((150e-12, 170e-12), abs=0.1e-12)
    assert found[1, 2]["b"] == pytest.approx((160e-12, 140e-12), abs=0.1e-12)


def test_interval_of_the_cell_under_test_in_ui(tmp_path):
    runs(tmp_path, {(0, 3): "taps.txt"})
    found = delay.measure(tmp_path, [(0, 3)], LEVEL)
    assert delay_block.interval(found[0, 3]["b"]) == pytest.approx(0.224, abs=1e-4)
    assert delay_block.interval(found[0, 3]["a"]) == pytest.approx(0.272, abs=1e-4)


@pytest.mark.parametrize("rising, falling, expected", [
    (0.20, 0.28, 0.20), (0.28, 0.20, 0.20),
    (0.27, 0.22, 0.22), (0.22, 0.27, 0.22),
    (0.26, 0.30, 0.30), (0.30, 0.26, 0.30),
])
def test_interval_takes_the_edge_farther_from_a_quarter_ui(rising, falling, expected):
    assert delay_block.interval((rising * UI, falling * UI)) == pytest.approx(expected)


def test_missing_run_fails(tmp_path):
    runs(tmp_path, {(0, 0): "taps.txt"})
    with pytest.raises(spice.SimulationError, match="was not written"):
        delay.measure(tmp_path, [(0, 0), (1, 1)], LEVEL)


def test_garbled_run_fails(tmp_path):
    runs(tmp_path, {(2, 2): "taps_garbled.txt"})
    with pytest.raises(MeasureError, match="not a numeric wrdata file"):
        delay.measure(tmp_path, [(2, 2)], LEVEL)


def test_inverted_cell_fails(tmp_path):
    runs(tmp_path, {(2, 1): "taps_inverted.txt"})
    with pytest.raises(MeasureError, match="opposite way"):
        delay.measure(tmp_path, [(2, 1)], LEVEL)


def test_block_deck_loads_every_tap_with_clocked_schematic_slicers():
    here = pathlib.Path(".")
    where = spice.Corner("tt", 1.8, 1.8, 27.0, here, here, here, "")
    text = delay_block.deck(where, [(0, 0), (1, 1)])
    slicers = [row.split() for row in text.splitlines() if row.startswith("x") and row.split()[-1] == "slicer"]
    inputs = sorted((fields[1], fields[3]) for fields in slicers)
    assert inputs == [("tap_c", "ck"), ("tap_c", "ckb"), ("tap_e", "ck"), ("tap_l", "ck")]
    assert "slicer_pair" not in text
    assert "cells/slicer.spice" in text
