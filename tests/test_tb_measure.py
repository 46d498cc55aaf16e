import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))

import harness  # noqa: E402
import logic  # noqa: E402
from model import link  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def sent_words(count=40):
    return [harness.words_of(link.prbs7(count * 16, seed=1 + 9 * bit)) for bit in range(harness.BITS)]


def pack(sent, index):
    return sum(sent[bit][index] << (16 * bit) for bit in range(harness.BITS))


def records(sent, latency, first=5, last=30, change=None):
    """Output records of a byte with a fixed latency; change=(cycle, latency) moves it from a cycle on."""
    rows = []
    for cycle in range(first, last):
        lat = change[1] if change and cycle >= change[0] else latency
        rows.append((cycle, 1, pack(sent, cycle - 1 - lat)))
    return rows


def test_words_of_puts_the_first_bit_lowest():
    bits = np.zeros(32, dtype=int)
    bits[0] = 1
    bits[31] = 1
    assert harness.words_of(bits) == [1, 0x8000]


def test_latency_known_answer():
    sent = sent_words()
    for latency in (2, 3, 4):
        result = harness.check_words(records(sent, latency), sent, set(range(40)))
        assert (result["latency"], result["errors"], result["change"], result["stalls"]) == (latency, 0, 0, 0)
        assert result["compared"] == 25


def test_latency_change_and_repeat_are_caught():
    sent = sent_words()
    later = harness.check_words(records(sent, 3, change=(15, 4)), sent, set(range(40)))
    assert later["change"] == 1
    assert later["stalls"] == 1
    earlier = harness.check_words(records(sent, 4, change=(15, 2)), sent, set(range(40)))
    assert earlier["change"] == 2
    assert earlier["errors"] == 0


def test_wrong_word_and_swapped_bits_are_errors():
    sent = sent_words()
    rows = records(sent, 3)
    cycle, valid, word = rows[10]
    rows[10] = (cycle, valid, word ^ (1 << 17))
    result = harness.check_words(rows, sent, set(range(40)))
    assert result["errors"] == 1

    swapped = [(c, v, int(f"{w:0128b}"[::-1], 2)) for c, v, w in records(sent, 3)]
    assert harness.check_words(swapped, sent, set(range(40)))["latency"] is None


def test_unknown_and_invalid_words_after_start():
    sent = sent_words()
    rows = records(sent, 3)
    rows[12] = (rows[12][0], None, None)
    rows[13] = (rows[13][0], 0, 0)
    result = harness.check_words(rows, sent, set(range(40)))
    assert (result["errors"], result["stalls"]) == (1, 1)


def test_only_checked_words_count():
    sent = sent_words()
    rows = records(sent, 3)
    cycle, valid, word = rows[20]
    rows[20] = (cycle, valid, word ^ 1)
    skipped = set(range(40)) - {cycle - 4}
    result = harness.check_words(rows, sent, skipped)
    assert result["errors"] == 0
    assert result["compared"] == 24


def test_gray_codes():
    assert [harness.gray_to_binary(g) for g in (0, 1, 3, 2, 6, 7, 5, 4, 12, 8)] == list(range(9)) + [15]


def test_training_frame_starts_with_the_rtl_marker():
    marker = sum(int(bit) << k for k, bit in enumerate(harness.FRAME[:16]))
    text = (pathlib.Path(logic.ROOT) / "rtl" / "word_slip.sv").read_text()
    assert f"16'h{marker:04x}" in text


def test_zq_tables_expected_codes():
    nominal = harness.ZqTables.analytic()
    assert nominal.expected() == (62, 63, False)
    assert harness.ZqTables.analytic(rzq=1.025 * harness.RZQ).expected()[0] == 59
    assert harness.ZqTables.analytic(rzq=float("inf")).expected()[0::2] == (0, True)
    short = harness.ZqTables.analytic(scale=1.04 * harness.RZQ / (140 + 6200 / 127))
    assert short.expected()[0::2] == (127, True)


def test_zq_tables_read_and_refuse(tmp_path):
    tables = harness.ZqTables.from_json(CASES / "zq_tables.json")
    assert tables.decision(0, 10, 0) == 1
    assert tables.decision(1, 62, 70) == 1
    with pytest.raises(harness.BenchError, match="no pull-up table"):
        tables.decision(1, 20, 70)
    with pytest.raises(harness.BenchError, match="not JSON"):
        harness.ZqTables.from_json(CASES / "zq_garbled.json")
    with pytest.raises(harness.BenchError, match="128 decisions"):
        harness.ZqTables.from_json(CASES / "zq_short_table.json")
    with pytest.raises(harness.BenchError, match="missing"):
        harness.ZqTables.from_json(tmp_path / "none.json")


def result(name, passed=True, **figures):
    return {"case": name, "passed": passed, "reasons": [] if passed else ["miss"], **figures}


def test_figures_count_misses_and_take_the_worst():
    results = {
        "reset": result("reset", unknowns=0),
        "zq_no_valid": result("zq_no_valid", zq=True, timeout=1),
        "drift_up": result("drift_up", latency=3, change=0, stalls=0, rollovers_up=3, rollovers_down=0),
        "drift_down": result("drift_down", False, latency=4, change=1, stalls=2, rollovers_up=0, rollovers_down=5),
        "train_long": result("train_long", False, latency=None, change=0, stalls=0, rollovers_up=0,
                             rollovers_down=0),
    }
    values = logic.figures(results)
    assert values["failures"] == 2
    assert values["cases"] == 5
    assert values["latency_words"] == 4
    assert values["latency_change_words"] == 1
    assert (values["rollovers_up"], values["rollovers_down"], values["stall_words"]) == (3, 5, 2)
    assert values["zq_timeouts"] == 1

    del results["drift_down"]["rollovers_down"]
    with pytest.raises(logic.LogicBenchError, match="lacks rollovers_down"):
        logic.figures(results)


def test_missing_or_garbled_case_result_fails(tmp_path):
    (tmp_path / "reset.json").write_text(json.dumps(result("reset", unknowns=0)))
    assert logic.collect(tmp_path, ["reset"])["reset"]["unknowns"] == 0
    with pytest.raises(logic.LogicBenchError, match="left no result"):
        logic.collect(tmp_path, ["reset", "drift_up"])
    (tmp_path / "drift_up.json").write_text("{")
    with pytest.raises(logic.LogicBenchError, match="unreadable"):
        logic.collect(tmp_path, ["drift_up"])


def test_channel_poles_lose_their_loss_at_800_mhz():
    import logic_cases

    assert logic_cases.pole_s(3.0) == pytest.approx(198.5e-12, rel=1e-3)
    assert logic_cases.pole_s(8.0) == pytest.approx(458.4e-12, rel=1e-3)
    for loss_db in (3.0, 8.0):
        slice = logic_cases.Slice.single_pole(logic_cases.pole_s(loss_db))
        time = np.asarray(slice.pulse_time_s)
        pulse = np.asarray(slice.pulse_pad_v) - slice.low_v
        square = (slice.high_v - slice.low_v) * ((time >= 1e-9) & (time < 1e-9 + slice.ui_s))
        tone = np.exp(-2j * np.pi * 800e6 * time)
        gain = abs(np.sum(pulse * tone)) / abs(np.sum(square * tone))
        assert 20 * np.log10(gain) == pytest.approx(-loss_db, abs=0.1)
