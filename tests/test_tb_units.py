import json
import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))

import logic  # noqa: E402


def outcomes(folder):
    """Test name to 'pass', 'fail' or 'skip' from a cocotb results file."""
    path = folder / "results.xml"
    if not path.exists():
        raise AssertionError(f"{path} was not written")
    found = {}
    for case in ElementTree.parse(path).iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            found[case.get("name")] = "fail"
        elif case.find("skipped") is not None:
            found[case.get("name")] = "skip"
        else:
            found[case.get("name")] = "pass"
    return found


@pytest.mark.parametrize("top, tests", [
    ("prbs7", ["prbs7_generator_and_checker"]),
    ("bbpd", ["bbpd_votes_against_counts"]),
    ("loop_filter", ["loop_filter_depth_wraps_and_gray", "loop_filter_hold_and_median"]),
    ("word_slip", ["word_slip_alignment_and_drift"]),
])
def test_module(tmp_path, top, tests):
    logic.simulate("unit_cases", tmp_path, testcase=",".join(tests), toplevel=top)
    assert outcomes(tmp_path) == {name: "pass" for name in tests}


def test_reset_leaves_no_output_unknown(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    logic.simulate("logic_cases", tmp_path / "sim", testcase="reset", extra_env={"LOGIC_RESULTS": str(folder)})
    result = json.loads((folder / "reset.json").read_text())
    assert result["unknown_before"] > 0
    assert result["unknowns"] == 0
    assert result["passed"]


def test_rtl_elaborates_in_yosys(tmp_path):
    sources = " ".join(str(path) for path in sorted((logic.ROOT / "rtl").glob("*.sv")))
    script = f"read_slang {sources} --top capture_top; hierarchy -check -top capture_top"
    done = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
