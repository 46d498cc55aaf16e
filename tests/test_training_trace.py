import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import harness  # noqa: E402

spec = importlib.util.spec_from_file_location("training_trace", ROOT / "doc" / "plots" / "training_trace.py")
training_trace = importlib.util.module_from_spec(spec)
spec.loader.exec_module(training_trace)

HEADER = "bit_time_ui,lane,code,position,wraps,mode"


class FakeLane:
    def __init__(self, bit, trace):
        self.bit = bit
        self.trace = trace


def lanes():
    """Eight lanes, bit 3 wrapping down from code 0 to 15 while its filter's wrap count is unknown."""
    found = [FakeLane(bit, [(2800 + 625 * bit, 0, 0, 0, "idle")]) for bit in range(8)]
    found[3].trace += [(625_000, 15, -1, None, "lock"), (1_250_000, 14, -2, -1, "mission")]
    return found


def test_trace_written_by_the_bench_reads_back(tmp_path):
    path = tmp_path / "drift_up.csv"
    harness.write_trace(path, lanes(), ["case drift_up", "drift_ui_per_bit -0.0008"])
    notes, rows = training_trace.read_trace(path)
    assert notes == ["case drift_up", "drift_ui_per_bit -0.0008"]
    assert training_trace.note_value(notes, "drift_ui_per_bit") == -0.0008
    assert training_trace.note_value(notes, "sj_hz") is None
    assert len(rows) == 10
    assert rows[0] == (4.48, 0, 0, 0, 0, "idle")
    assert rows[-2] == (1000.0, 3, 15, -1, None, "lock")
    assert rows[-1] == (2000.0, 3, 14, -2, -1, "mission")
    assert [time for time, *_ in rows] == sorted(time for time, *_ in rows)


def test_mode_spans_follow_one_lane():
    rows = [(0.0, 0, 0, 0, 0, "idle"), (5.0, 1, 0, 0, 0, "lock"), (10.0, 0, 1, 1, 0, "lock"),
            (20.0, 0, 2, 2, 0, "lock"), (30.0, 0, 2, 2, 0, "mission"), (40.0, 0, 3, 3, 0, "mission")]
    assert training_trace.spans(rows, 0) == [(0.0, 10.0, "idle"), (10.0, 30.0, "lock"), (30.0, 40.0, "mission")]
    assert training_trace.spans(rows, 1) == [(5.0, 5.0, "lock")]


def write(tmp_path, body, header=HEADER):
    path = tmp_path / "trace.csv"
    lanes = [f"{lane}.0,{lane},0,0,0,idle" for lane in range(1, 8)]
    path.write_text("\n".join(["# case drift_up", header, *lanes, *body]) + "\n")
    return path


@pytest.mark.parametrize("body, header", [
    (["1.0,0,0,0,0,idle"], "bit_time_ui,lane,code,position,mode,wraps"),
    (["1.0,0,0,0,0"], HEADER),
    (["1.0,zero,0,0,0,idle"], HEADER),
    (["1.0,8,0,0,0,idle"], HEADER),
    (["1.0,0,16,16,0,idle"], HEADER),
    (["1.0,0,1,0,0,idle"], HEADER),
    (["1.0,0,0,0,0,walk"], HEADER),
    ([], HEADER),
])
def test_garbled_trace_fails(tmp_path, body, header):
    with pytest.raises(training_trace.TraceError):
        training_trace.read_trace(write(tmp_path, body, header))


def test_a_sound_trace_of_the_same_shape_reads(tmp_path):
    notes, rows = training_trace.read_trace(write(tmp_path, ["1.0,0,15,-17,,lock"]))
    assert rows[-1] == (1.0, 0, 15, -17, None, "lock")


def test_missing_trace_fails(tmp_path):
    with pytest.raises(training_trace.TraceError):
        training_trace.read_trace(tmp_path / "none.csv")
