import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice, zq

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "zq"
CODES = 128


def steps(flip, below):
    return [below if code < flip else 1 - below for code in range(CODES)]


@pytest.mark.parametrize("flip, below", [(70, 1), (12, 1), (61, 0), (115, 0)])
def test_flip_found_in_both_directions(flip, below):
    assert zq.flip(steps(flip, below)) == flip
    assert zq.flips(steps(flip, below)) == [flip]


def test_flip_at_first_and_last_code():
    assert zq.flip(steps(1, 1)) == 1
    assert zq.flip(steps(127, 0)) == 127


@pytest.mark.parametrize("level", [0, 1])
def test_table_with_no_flip(level):
    assert zq.flip([level] * CODES) is None
    assert zq.flips([level] * CODES) == []


def test_every_flip_listed():
    table = steps(40, 1)
    table[90] = 1
    assert zq.flips(table) == [40, 90, 91]
    assert zq.flip(table) == 40


@pytest.mark.parametrize("table, message", [
    ([1] * 127, "127 entries"),
    ([1] * 129, "129 entries"),
    ([1] * 5 + [2] + [0] * 122, "2 at code 5"),
    ([1] * 5 + ["1"] + [0] * 122, "'1' at code 5"),
    ([1] * 5 + [True] + [0] * 122, "True at code 5"),
    ([1] * 5 + [0.5] + [0] * 122, "0.5 at code 5"),
    ("1" * 128, "str"),
])
def test_bad_table_fails(table, message):
    with pytest.raises(ValueError, match=message):
        zq.flip(table)


def test_tables_file_reads_back():
    tables = zq.read_tables(CASES / "tables.json")
    assert zq.flip(tables["pd"]) == 70
    assert {key: zq.flip(table) for key, table in tables["pu"].items()} == {"69": 60, "70": 61, "71": 62}


@pytest.mark.parametrize("name, message", [
    ("tables_short.json", "127 entries"),
    ("tables_cut.json", "tables_cut.json"),
    ("tables_level.json", "2 at code 5"),
    ("tables_key.json", "'x70' is no pd code"),
    ("tables_missing_pu.json", "exactly the keys"),
    ("absent.json", "does not exist"),
])
def test_bad_tables_file_fails(name, message):
    with pytest.raises(ValueError, match=message):
        zq.read_tables(CASES / name)


def test_pu_codes_around_flip_and_ends():
    assert zq.pu_codes_around(steps(70, 1)) == [69, 70, 71]
    assert zq.pu_codes_around(steps(1, 1)) == [0, 1, 2]
    assert zq.pu_codes_around([1] * CODES) == [126, 127]
    assert zq.pu_codes_around([0] * CODES) == [0, 1]


def test_search_goes_down_from_reset_to_the_weakest_hit():
    path, final = zq.search_path(steps(50, 1), hit=0)
    assert path == list(range(64, 48, -1))
    assert final == 50


def test_search_goes_up_from_reset_to_the_first_hit():
    path, final = zq.search_path(steps(94, 1), hit=0)
    assert path == list(range(64, 95))
    assert final == 94
    path, final = zq.search_path(steps(85, 0), hit=1)
    assert path[-1] == final == 85


def test_search_stops_at_the_range_ends():
    assert zq.search_path([0] * CODES, hit=0)[1] == 0
    assert zq.search_path([1] * CODES, hit=0)[1] == 127
    assert zq.search_path([1] * CODES, hit=1)[1] == 0
    assert zq.search_path([0] * CODES, hit=1)[1] == 127


def waves(bits, differences, vdd=1.8):
    """Synthetic comparator waves: each decision and valid settle 0.5 ns after its clock edge, and valid falls
    again with the clock."""
    time = np.arange(0, len(bits) * zq.PERIOD + zq.CLOCK_RISE + 1e-12, 10e-12)
    decision = np.zeros_like(time)
    valid = np.zeros_like(time)
    difference = np.zeros_like(time)
    for step, (bit, mv) in enumerate(zip(bits, differences)):
        edge = step * zq.PERIOD + zq.CLOCK_RISE
        decision[time >= edge + 0.5e-9] = bit * vdd
        valid[(time >= edge + 0.5e-9) & (time < edge + zq.CLOCK_HIGH + 0.1e-9)] = vdd
        difference[time >= edge - zq.PERIOD + 0.5e-9] = mv * 1e-3
    return time, decision, valid, difference


def test_decisions_read_at_each_cycle():
    bits = [1, 1, 0, 1, 0, 0]
    differences = [20.0, 3.0, -1.0, -12.0, 8.0, -30.0]
    time, decision, valid, difference = waves(bits, differences)
    read, seen = zq.read_decisions(time, decision, valid, difference, len(bits), 1.8)
    assert read == bits
    assert seen == pytest.approx(differences)


def test_decision_against_a_large_input_fails():
    time, decision, valid, difference = waves([1, 1, 0], [20.0, -60.0, -30.0])
    with pytest.raises(spice.SimulationError, match="cycle 1: decision 1 against -60.00 mV"):
        zq.read_decisions(time, decision, valid, difference, 3, 1.8)


def test_decision_between_levels_fails():
    time, decision, valid, difference = waves([1, 0, 0], [20.0, -9.0, -30.0])
    decision[time > zq.PERIOD + zq.CLOCK_RISE] = 0.9
    with pytest.raises(spice.SimulationError, match="cycle 1: decision at 0.900 V"):
        zq.read_decisions(time, decision, valid, difference, 3, 1.8)


def test_valid_held_low_fails():
    time, decision, valid, difference = waves([1, 0, 0], [20.0, -9.0, -30.0])
    valid[time > 2 * zq.PERIOD + zq.CLOCK_RISE] = 0.0
    with pytest.raises(spice.SimulationError, match="cycle 2: valid at 0.000 V after the decision"):
        zq.read_decisions(time, decision, valid, difference, 3, 1.8)


def test_valid_late_fails():
    time, decision, valid, difference = waves([1, 0, 0], [20.0, -9.0, -30.0])
    edge = zq.PERIOD + zq.CLOCK_RISE
    valid[(time > edge) & (time < edge + zq.VALID_WITHIN + 0.1e-9)] = 0.0
    with pytest.raises(spice.SimulationError, match="cycle 1: valid at 0.000 V after the decision"):
        zq.read_decisions(time, decision, valid, difference, 3, 1.8)


def test_valid_held_high_fails():
    time, decision, valid, difference = waves([1, 0, 0], [20.0, -9.0, -30.0])
    valid[time > zq.PERIOD] = 1.8
    with pytest.raises(spice.SimulationError, match="cycle 1: valid at 1.800 V in precharge"):
        zq.read_decisions(time, decision, valid, difference, 3, 1.8)


def test_short_wave_fails():
    time, decision, valid, difference = waves([1, 0, 0], [20.0, -9.0, -30.0])
    with pytest.raises(spice.SimulationError, match="short of 4 cycles"):
        zq.read_decisions(time, decision, valid, difference, 4, 1.8)


def test_code_sources_change_at_each_period():
    assert zq.pwl([0, 1, 1, 0], 1.8) == (f"{0:.6e} 0 {zq.PERIOD:.6e} 0 {zq.PERIOD + zq.CODE_EDGE:.6e} 1.8 "
                                         f"{3 * zq.PERIOD:.6e} 1.8 {3 * zq.PERIOD + zq.CODE_EDGE:.6e} 0")


def test_ohm_rows_give_the_code_and_its_step():
    figures = zq.summarise(zq.parse_ohms((CASES / "driver_log.txt").read_text()), 50, 127)
    assert figures["ron_pd_ohm"] == pytest.approx(40.0)
    assert figures["odt_ohm"] == pytest.approx(26.2774)
    assert figures["pd_lsb_pct"] == pytest.approx(100 * 0.678 / 40, rel=1e-3)
    assert figures["pu_lsb_pct"] == pytest.approx(100 * 0.1932 / 26.2774, rel=1e-3)
    assert (figures["pd_at_end"], figures["pu_at_end"]) == (0, 1)


def test_ohm_rows_missing_a_neighbour_fail():
    with pytest.raises(ValueError, match=r"pd resistance missing at codes \[51\]"):
        zq.summarise(zq.parse_ohms((CASES / "driver_log_cut.txt").read_text()), 50, 127)


def test_garbled_ohm_row_fails():
    with pytest.raises(ValueError, match="not a code and a resistance"):
        zq.parse_ohms((CASES / "driver_log_garbled.txt").read_text())


def test_negative_ohm_fails():
    with pytest.raises(ValueError, match="not positive"):
        zq.parse_ohms("ohm_pd 50 -40.0\n")


def test_code_outside_range_fails():
    with pytest.raises(ValueError, match="outside 0 to 127"):
        zq.neighbours(128)


def test_driver_deck_reads_known_resistances(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    where = spice.Corner("tt", 1.8, 1.8, 27, header, header, tmp_path, "")
    monkeypatch.setattr(zq, "DRIVER", str(CASES / "driver_stub.spice"))
    figures = zq.driver_ohms(where, 50, 20)
    assert figures["ron_pd_ohm"] == pytest.approx(2400 / 60, rel=1e-3)
    assert figures["odt_ohm"] == pytest.approx(3600 / 30, rel=1e-3)
    assert figures["pd_lsb_pct"] == pytest.approx(100 * (2400 / 59 - 40) / 40, rel=1e-3)
    assert (figures["pd_at_end"], figures["pu_at_end"]) == (0, 0)


def test_search_end_follows_its_own_decisions():
    down = list(range(64, 48, -1))
    assert zq.search_end(down, [0] * 15 + [1], hit=0) == (50, 16)
    assert zq.search_end(down, [0] * 10 + [1] + [0] * 5, hit=0) == (55, 11)
    up = list(range(64, 70))
    assert zq.search_end(up, [0] * 5 + [1], hit=1) == (69, 6)
    assert zq.search_end(up, [0, 0, 1, 0, 0, 0], hit=1) == (66, 3)


def test_search_end_leaving_the_path_is_none():
    assert zq.search_end(list(range(64, 48, -1)), [0] * 16, hit=0) == (None, 16)
    assert zq.search_end([64, 63, 62], [1, 0, 0], hit=0) == (None, 1)


def test_search_end_at_the_range_ends():
    assert zq.search_end(list(range(3, -1, -1)), [0, 0, 0, 0], hit=0) == (0, 4)
    assert zq.search_end(list(range(125, 128)), [1, 1, 1], hit=0) == (127, 3)


def test_overrun_carries_the_path_on_inside_the_range():
    assert zq.overrun([64, 63, 62], down=True) == [64, 63, 62, 61, 60, 59, 58]
    assert zq.overrun([64, 65], down=False) == [64, 65, 66, 67, 68, 69]
    assert zq.overrun([64], down=False) == [64, 65, 66, 67, 68]
    assert zq.overrun([2, 1], down=True) == [2, 1, 0]
    assert zq.overrun([125, 126, 127], down=False) == [125, 126, 127]


def test_search_end_needs_one_decision_a_code():
    with pytest.raises(ValueError, match="3 codes against 2 decisions"):
        zq.search_end([64, 63, 62], [0, 0], hit=0)


def test_pad_capacitance_reads_a_known_capacitor(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    where = spice.Corner("tt", 1.8, 1.8, 27, header, header, tmp_path, "")
    monkeypatch.setattr(zq, "DRIVER", str(CASES / "driver_stub.spice"))
    assert zq.pad_capacitance(where, 50, 20) == pytest.approx(500e-15, rel=1e-3)
