import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import legs

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "legs"


def table(name):
    return legs.read_table(CASES / f"{name}.txt")


def test_falling_table_nearest():
    falling = table("falling")
    assert len(falling) == 8
    assert legs.code_for(falling, 240) == 4
    assert legs.code_for(falling, 300) == 3
    assert legs.code_for(falling, 480) == 2
    assert legs.code_for(falling, 150) == 6


def test_rising_table_nearest():
    rising = table("rising")
    assert legs.code_for(rising, 240) == 3
    assert legs.code_for(rising, 160) == 1
    assert legs.code_for(rising, 10) == 0
    assert legs.code_for(rising, 1000) == 4


def test_tie_goes_to_lower_code_in_both_orders():
    assert legs.code_for(table("falling"), 280) == 3
    assert legs.code_for(table("rising"), 225) == 2


def test_list_and_dict_agree():
    falling = table("falling")
    assert legs.code_for([falling[code] for code in range(8)], 240) == legs.code_for(falling, 240)


def test_step_in_both_orders():
    assert legs.step_pct(table("falling"), 4) == pytest.approx(100 * 80 / 240)
    assert legs.step_pct(table("rising"), 3) == pytest.approx(100 * 80 / 250)
    assert legs.step_pct(table("rising"), 0) == pytest.approx(40)
    assert legs.step_pct(table("rising"), 4) == pytest.approx(100 * 80 / 330)


@pytest.mark.parametrize("name, message", [
    ("turn", "not monotonic between codes 1 and 2"),
    ("flat", "not monotonic between codes 1 and 2"),
    ("gap", "missing"),
    ("negative", "not positive"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        legs.code_for(table(name), 240)


def test_garbled_line_fails_with_its_number():
    with pytest.raises(ValueError, match=r"garbled.txt:3: expected 'code ohm'"):
        table("garbled")


def test_repeated_code_fails():
    with pytest.raises(ValueError, match="code 1 given twice"):
        table("repeated")


def test_missing_file_and_empty_table_fail():
    with pytest.raises(ValueError, match="does not exist"):
        table("absent")
    with pytest.raises(ValueError, match="empty"):
        legs.code_for({}, 240)


def test_log_rows_read_back():
    read = legs.parse_log((CASES / "log_full.txt").read_text(), codes=4)
    assert read == {0: 7.12601e9, 1: 8572.05, 2: 4340.63, 3: 2930.16}
    assert legs.code_for(read, 4000) == 2


def test_cut_log_fails():
    with pytest.raises(ValueError, match="3 of 4 codes reported"):
        legs.parse_log((CASES / "log_cut.txt").read_text(), codes=4)


def test_lone_code_has_no_step():
    with pytest.raises(ValueError, match="no neighbour"):
        legs.step_pct({0: 240.0}, 0)
