import json
import sys
import pathlib

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import results  # noqa: E402

LIMITS = """
[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 200
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.rx_energy_pj_per_bit"
max = 1.0
unit = "pJ/bit"
stretch = true
"""


def project(tmp_path, values, verdict="PASS"):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "demo.toml").write_text('include = "signoff/demo.limits.toml"\n')
    run = tmp_path / "build" / "signoff" / "demo"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": verdict}))
    (run / "spec" / "values.csv").write_text(values)
    return tmp_path / "signoff" / "demo.toml", run


def test_table_puts_each_corner_in_its_column(tmp_path):
    config, run = project(tmp_path, "row,where,value,unit,netlist\neye,ss,304.7,mV,layout\neye,tt,315.6,mV,layout\n"
                                    "eye,tt_sample_1,310,mV,layout\neye,tt_sample_2,290,mV,layout\neye,tt_sample_2,280,mV,layout\n")
    verdict, lines = results.table(config, run, tmp_path)
    assert verdict == "SIGNOFF PASS"
    name, bound, by_corner, other, netlist, note, stretch = lines[0]
    assert (name, bound, by_corner) == ("eye", "at least 200 mV", ["315.6", "304.7", ""])
    assert other == "280 to 310 in 3"
    assert lines[1][5] == "no value" and lines[1][6] is True


def test_garbled_value_fails(tmp_path):
    config, run = project(tmp_path, "row,where,value,unit,netlist\neye,tt,n/a,mV,layout\n")
    with pytest.raises(results.ResultsError):
        results.table(config, run, tmp_path)


def test_missing_column_or_report_fails(tmp_path):
    config, run = project(tmp_path, "row,value\neye,315.6\n")
    with pytest.raises(results.ResultsError):
        results.table(config, run, tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(results.ResultsError):
        results.table(config, run, tmp_path)


def test_readme_block_is_replaced_and_must_exist():
    text = f"before\n{results.README_START}\nold\n{results.README_END}\nafter\n"
    assert results.replace_block(text, "new") == "before\nnew\nafter\n"
    with pytest.raises(results.ResultsError):
        results.replace_block("no block here", "new")
