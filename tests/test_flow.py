import pathlib
import shutil
import subprocess

import pytest

from bench import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def work_folder(tmp_path, slow="corner_slow.rpt", fast="corner_fast.rpt"):
    """A finished flow's layout holding the typed-in reports."""
    reports = tmp_path / "reports" / flow.STAGE
    results = tmp_path / "results" / flow.STAGE
    logs = tmp_path / "logs" / flow.STAGE
    for folder in (reports, results, logs):
        folder.mkdir(parents=True)
    shutil.copy(CASES / slow, reports / "6_corner_slow.rpt")
    shutil.copy(CASES / fast, reports / "6_corner_fast.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_slow_corner_keeps_the_sign_of_each_slack():
    figures = flow.corner_figures((CASES / "corner_slow.rpt").read_text(), "slow", "slow")
    assert figures["setup"] == -0.123
    assert figures["hold"] == 0.412
    assert figures["drv"] == 3
    assert figures["core"] == 398765.4
    assert figures["die"] == 412345.6
    assert figures["cells"] == 16042


def test_fast_corner_keeps_the_sign_of_each_slack():
    figures = flow.corner_figures((CASES / "corner_fast.rpt").read_text(), "fast", "fast")
    assert figures["setup"] == 1.870
    assert figures["hold"] == -0.031
    assert figures["drv"] == 3


def test_a_report_is_read_only_as_its_own_corner():
    with pytest.raises(flow.FlowBenchError, match="no section 'fast liberty'"):
        flow.corner_figures((CASES / "corner_slow.rpt").read_text(), "fast", "slow report")


def test_figures_of_each_corner_come_from_its_own_report(tmp_path):
    values, _ = flow.collect(work_folder(tmp_path))
    assert values["setup_slack_slow_ns"] == -0.123
    assert values["hold_slack_slow_ns"] == 0.412
    assert values["setup_slack_fast_ns"] == 1.870
    assert values["hold_slack_fast_ns"] == -0.031
    assert values["drv_violations"] == 6


def test_swapped_reports_fail(tmp_path):
    with pytest.raises(flow.FlowBenchError, match="no section"):
        flow.collect(work_folder(tmp_path, slow="corner_fast.rpt", fast="corner_slow.rpt"))


def test_violations_are_the_last_counts():
    text = (CASES / "route.log").read_text()
    assert flow.route_violations(text, "route") == 7
    assert flow.antenna_violations(text, "route") == 2


def test_derate_is_the_smaller_side_in_either_order():
    assert flow.derate_pct((CASES / "final.sdc").read_text(), "sdc") == 5.0
    swapped = "set_timing_derate -early 0.9400\nset_timing_derate -late 1.0500\n"
    assert flow.derate_pct(swapped, "sdc") == 5.0


def test_derate_needs_cells_and_nets_on_both_sides():
    cells_only = "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    with pytest.raises(flow.FlowBenchError, match="net early, net late"):
        flow.derate_pct(cells_only, "sdc")
    with pytest.raises(flow.FlowBenchError, match="no derate"):
        flow.derate_pct("create_clock -name wclk -period 10.0000\n", "sdc")


def test_missing_report_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "reports" / flow.STAGE / "6_corner_fast.rpt").unlink()
    with pytest.raises(flow.FlowBenchError, match="missing report"):
        flow.collect(work)


def test_missing_section_fails(tmp_path):
    work = work_folder(tmp_path)
    edit(work / "reports" / flow.STAGE / "6_corner_slow.rpt", "slow report_worst_slack -min", "slow report_tns")
    with pytest.raises(flow.FlowBenchError, match="no section 'slow report_worst_slack -min'"):
        flow.collect(work)


def test_garbled_lines_fail(tmp_path):
    work = work_folder(tmp_path)
    edit(work / "reports" / flow.STAGE / "6_corner_fast.rpt", "worst slack max 1.870", "worst slack max 1.8x0")
    with pytest.raises(flow.FlowBenchError, match="can't read"):
        flow.collect(work)
    with pytest.raises(flow.FlowBenchError, match="can't read"):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "route")
    with pytest.raises(flow.FlowBenchError, match="no antenna pin count"):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n", "route")
    with pytest.raises(flow.FlowBenchError, match="not read"):
        flow.derate_pct("set_timing_derate -early\n", "sdc")


def test_a_failed_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    work_folder(tmp_path)
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 2))
    monkeypatch.setattr("sys.argv", ["flow.py", "--workdir", str(tmp_path)])
    assert flow.main() == 1
    assert "exited with 2" in capsys.readouterr().err
