import pathlib

import numpy as np
import pytest

from bench import lane, spice, strobe
from model import link

CASES = pathlib.Path(__file__).parent / "cases" / "lane"
UI = link.UI


def columns(name, count):
    return link.read_waveform(CASES / name, count)


def test_window_ends_with_the_last_bit_sent():
    start, end, bits = lane.window(323)
    assert start == pytest.approx(3e-9 + 32 * UI, abs=1e-18)
    assert end == pytest.approx(3e-9 + 323 * UI, abs=1e-18)
    assert bits == 291
    assert lane.window(56, 24)[2] == 32


@pytest.mark.parametrize("count, settle", [(32, 32), (10, 40), (5, -1)])
def test_window_without_bits_fails(count, settle):
    with pytest.raises(link.MeasureError):
        lane.window(count, settle)


@pytest.mark.parametrize("name", ["eye_delay400.txt", "eye_delay640.txt"])
def test_clean_eye_reads_its_swing_over_the_window(name):
    time, pad = columns(name, 2)
    start, end, _ = lane.window(323)
    found = link.eye(time, pad, 0.9, start, end, origin=lane.START)
    assert found["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert found["errors"] == 0


def test_clean_eye_past_the_last_bit_closes():
    time, pad = columns("eye_delay400.txt", 2)
    start, end, _ = lane.window(323)
    assert link.eye(time, pad, 0.9, start, end + 1e-9, origin=lane.START)["height_v"] < 0


def words():
    data = columns("words.txt", 10)
    names = ["v(rclk)"] + [f"v({group}{k})" for group in ("ev", "od") for k in range(4)]
    return data[0], dict(zip(names, data[1:]))


def test_read_words_even_then_odd_in_bit_order():
    time, waves = words()
    received, parity, reads = lane.read_words(time, waves, 1.8, 80e-9)
    bits = link.prbs7(200)
    first = int(round((reads[0] - 3.5e-9) / 5e-9))
    assert first == 7
    expected = []
    for word in range(first, 16):
        for k in range(4):
            expected += [bits[8 * word + k], 1 - bits[8 * word + k]]
    assert received.tolist() == expected
    assert parity.tolist() == [0, 1] * (4 * (16 - first))
    assert reads == pytest.approx(3.5e-9 + 5e-9 * np.arange(first, 16), abs=1e-15)


def test_read_words_stops_before_stop():
    time, waves = words()
    assert len(lane.read_words(time, waves, 1.8, 56e-9)[2]) == 4


def test_read_words_without_rclk_fails():
    time, waves = words()
    waves["v(rclk)"] = np.zeros_like(time)
    with pytest.raises(link.MeasureError):
        lane.read_words(time, waves, 1.8, 80e-9)


CHARGES = {"energy_vdd": -2e-12, "energy_vddq": -1e-12, "energy_odt": -3e-12}


def test_energy_known_answer():
    found = lane.energy(CHARGES, 1.8, 1.2, 10, 200e-6, 0.4e-12)
    # receive path 0.48 pJ a bit, reference 0.125 pJ a UI, strobe 0.4 pJ a UI
    assert found["rx_energy_pj_per_bit"] == pytest.approx(0.48 - 0.125 + (0.125 + 0.4) / 8, abs=1e-12)
    assert found["rx_energy_one_bit_pj_per_bit"] == pytest.approx(0.88, abs=1e-12)
    assert found["odt_energy_pj_per_bit"] == pytest.approx(0.36, abs=1e-12)


def test_energy_counts_the_vddq_charge_at_vddq():
    base = lane.energy(CHARGES, 1.8, 1.2, 10, 0.0, 0.0)["rx_energy_one_bit_pj_per_bit"]
    without = lane.energy(dict(CHARGES, energy_vddq=0.0), 1.8, 1.2, 10, 0.0, 0.0)["rx_energy_one_bit_pj_per_bit"]
    assert base == pytest.approx(0.48, abs=1e-12)
    assert base - without == pytest.approx(0.12, abs=1e-12)


def test_energy_without_bits_fails():
    with pytest.raises(link.MeasureError):
        lane.energy(CHARGES, 1.8, 1.2, 0, 0.0, 0.0)


def test_energy_without_a_charge_fails():
    with pytest.raises(KeyError):
        lane.energy({"energy_vdd": -1e-12, "energy_vddq": -1e-12}, 1.8, 1.2, 10, 0.0, 0.0)


def vref_log(rows):
    return "Circuit: * vref_table\n" + "".join(f"vref_code {code} {volts}\n" for code, volts in rows) + "Note: done\n"


def test_vref_parse_in_code_order():
    rows = [(code, f"{0.7 + 0.005 * code:.4f}") for code in range(64)]
    levels = lane.parse_vref(vref_log(rows[32:] + rows[:32]))
    assert levels == pytest.approx([0.7 + 0.005 * code for code in range(64)], abs=1e-12)


@pytest.mark.parametrize("rows, words", [
    ([(code, 0.7) for code in range(64) if code != 17], "missing codes [17]"),
    ([(code, 0.7) for code in range(64)] + [(5, 0.71)], "code 5 twice"),
    ([(code, 0.7 if code != 9 else "nan_value") for code in range(64)], "not a code and a level"),
    ([(code, 0.7) for code in range(65)], "outside 0 to 63"),
    ([], "missing codes [0, 1"),
])
def test_vref_parse_fails_clearly(rows, words):
    with pytest.raises(spice.SimulationError, match=words.replace("[", r"\[").replace("]", r"\]")):
        lane.parse_vref(vref_log(rows))


def test_cost_from_rusage():
    log = (CASES / "rusage.log").read_text()
    seconds, points = lane.cost(log, 115)
    assert seconds == pytest.approx(690.0 / 115)
    assert points == pytest.approx(10949 / 115)


@pytest.mark.parametrize("name", ["rusage_missing.log", "rusage_twice.log"])
def test_cost_without_one_rusage_line_fails(name):
    with pytest.raises(spice.SimulationError):
        lane.cost((CASES / name).read_text(), 115)


def strobe_case(name):
    time, difference, output = columns(name, 3)
    return strobe.duty_and_spread(time, difference, output, 0.9, lane.START + 4 * UI, lane.START + 36 * UI,
                                  origin=lane.START)


def test_strobe_duty_and_spread():
    duty, spread = strobe_case("strobe_duty.txt")
    assert duty == pytest.approx(50e-12 / UI, abs=1e-6)
    assert spread == pytest.approx(50e-12 / UI, abs=1e-6)


def test_strobe_duty_sign_follows_the_slower_edge():
    duty, spread = strobe_case("strobe_swapped.txt")
    assert duty == pytest.approx(-50e-12 / UI, abs=1e-6)
    assert spread == pytest.approx(50e-12 / UI, abs=1e-6)


def test_strobe_spread_holds_jitter():
    duty, spread = strobe_case("strobe_jitter.txt")
    assert duty == pytest.approx(55e-12 / UI, abs=1e-6)
    assert spread == pytest.approx(60e-12 / UI, abs=1e-6)


def test_strobe_stuck_output_fails():
    time, difference, output = columns("strobe_duty.txt", 3)
    with pytest.raises(link.MeasureError):
        strobe.duty_and_spread(time, difference, np.zeros_like(output), 0.9, lane.START, lane.START + 36 * UI)


def test_agreement_is_absolute_and_relative_to_the_lane():
    assert lane.agreement_pct(240.0, 300.0) == pytest.approx(20.0)
    assert lane.agreement_pct(360.0, 300.0) == pytest.approx(20.0)
    assert lane.agreement_pct(0.60, 0.50) == pytest.approx(20.0)
    assert lane.agreement_pct(0.50, 0.60) == pytest.approx(16.6667, abs=1e-3)


def test_agreement_needs_an_open_lane_eye():
    with pytest.raises(lane.link.MeasureError):
        lane.agreement_pct(200.0, -5.0)
