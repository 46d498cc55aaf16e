import csv
import subprocess

import numpy as np
import pytest

from model import sweep
from model.frontend import FrontEnd
from model.params import Slice

UI = 625e-12


def test_interval_is_set_on_both_cells_at_their_trims():
    slice = sweep.with_interval(Slice.nominal(), 0.2125)
    for name in ("delay_a_rise_s", "delay_a_fall_s", "delay_b_rise_s", "delay_b_fall_s"):
        table = getattr(slice, name)
        assert table[1] == pytest.approx(0.2125 * UI)
        assert table[0] == pytest.approx(0.20 * UI) and table[2] == pytest.approx(0.30 * UI)
    front = FrontEnd(slice, [0, 1] * 8, seed=1)
    assert front.taps["c"][0][0] - front.taps["e"][0][0] == pytest.approx(0.2125 * UI)
    assert front.taps["l"][0][0] - front.taps["c"][0][0] == pytest.approx(0.2125 * UI)


def test_frequencies_are_log_spaced_over_three_decades_with_both_rows():
    frequencies = np.array(sweep.FREQUENCIES_HZ)
    assert frequencies[0] == 1e5 and frequencies[-1] == 1e8
    assert 0.5e6 in sweep.FREQUENCIES_HZ and 50e6 in sweep.FREQUENCIES_HZ
    ratios = frequencies[1:] / frequencies[:-1]
    assert ratios.min() > 1.3 and ratios.max() < 1.7
    assert len(frequencies) >= 16


def test_rows_are_judged_at_the_specified_frequencies_only():
    assert sweep.judge(0.5e6, 2.0) == (2.0, True, None)
    assert sweep.judge(0.5e6, 1.99) == (2.0, False, None)
    assert sweep.judge(50e6, 0.2) == (0.15, True, False)
    assert sweep.judge(50e6, 0.25) == (0.15, True, True)
    assert sweep.judge(50e6, 0.14) == (0.15, False, False)
    assert sweep.judge(5e6, 0.01) == (None, None, None)


@pytest.mark.parametrize("up, down", [(0.3, 0.2), (0.2, 0.3)])
def test_worse_threshold_is_the_smaller_in_either_order(up, down):
    points = [sweep.Point(0.25, 16, 1, "own", 50e6, 0.5, False),
              sweep.Point(0.25, 16, 1, "up", 50e6, up, False),
              sweep.Point(0.25, 16, 1, "down", 50e6, down, True),
              sweep.Point(0.25, 16, 2, "up", 50e6, 0.9, False)]
    found = sorted(sweep.worse(points), key=lambda point: point.depth)
    assert [point.depth for point in found] == [1, 2]
    assert found[0].jtol_uipp == 0.2 and found[0].threshold == "worse"
    assert found[0].at_limit == (down < up)
    assert found[1].jtol_uipp == 0.9


def test_csv_keeps_a_miss_and_marks_it(tmp_path):
    points = [sweep.Point("trimmed", 16, 1, "own", 0.5e6, 1.5, False),
              sweep.Point("trimmed", 16, 1, "up", 50e6, 0.2, False),
              sweep.Point("trimmed", 16, 1, "own", 1e5, 64.0, True)]
    path = tmp_path / "sweep.csv"
    sweep.write_csv(path, points, ["python3 model/sweep.py at 0000000", "corner nokit"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# python3 model/sweep.py at 0000000", "# corner nokit"]
    rows = list(csv.DictReader(lines[2:]))
    assert [row["meets_row"] for row in rows] == ["0", "1", ""]
    assert [row["meets_stretch"] for row in rows] == ["", "0", ""]
    assert rows[0]["row_uipp"] == "2.0000" and rows[0]["jtol_uipp"] == "1.5000"
    assert rows[2]["at_limit"] == "1" and rows[2]["row_uipp"] == ""


def test_trimmed_intervals_read_each_cell_at_its_own_trim():
    slice = Slice.nominal()
    table = [0.20 * UI, 0.25 * UI, 0.30 * UI, 0.35 * UI]
    slice.delay_a_rise_s = list(table)
    slice.delay_b_fall_s = [0.1 * UI, 0.15 * UI, 0.4 * UI, 0.45 * UI]
    slice.trim_a, slice.trim_b = 3, 2
    found = sweep.trimmed_intervals(slice)
    assert found["a_rise"] == pytest.approx(0.35) and found["a_fall"] == pytest.approx(0.35)
    assert found["b_fall"] == pytest.approx(0.40) and found["b_rise"] == pytest.approx(0.30)


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


def test_revision_names_the_commit_and_marks_changes(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert sweep.revision(tmp_path) == head
    (tmp_path / "b.txt").write_text("untracked\n")
    assert sweep.revision(tmp_path) == head
    (tmp_path / "a.txt").write_text("two\n")
    assert sweep.revision(tmp_path) == head + "+changes"


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(sweep.RevisionError):
        sweep.revision(tmp_path)


@pytest.mark.parametrize("frequency, step", [(0.5e6, 0.05), (50e6, 0.01), (0.1e6, 0.25), (1e6, 0.025), (5e6, 0.01)])
def test_scan_step_follows_the_bench_and_scales_below_it(frequency, step):
    assert sweep.step_uipp(frequency) == pytest.approx(step)
