import importlib.util
import json
import pathlib

import numpy as np
import pytest

from bench import lane, spice, strobe
from model import link
from model.params import Slice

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


CHARGES = {"energy_vdd": -2e-12, "energy_ref_vdd": -0.5e-12, "energy_ref_vddq": -1e-12, "energy_odt": -3e-12,
           "energy_dll": -1.5e-12}


def test_energy_known_answer():
    found = lane.energy(CHARGES, 1.8, 1.2, 10, 0.4e-12)
    # receive path 0.36 pJ a bit, taps 0.27 pJ a bit, references 0.09 + 0.12 pJ a UI, strobe 0.4 pJ a UI
    assert found["rx_energy_pj_per_bit"] == pytest.approx(0.36 + 0.27 + (0.21 + 0.4) / 8, abs=1e-12)
    assert found["rx_energy_one_bit_pj_per_bit"] == pytest.approx(1.24, abs=1e-12)
    assert found["tap_energy_pj_per_bit"] == pytest.approx(0.27, abs=1e-12)
    assert found["odt_energy_pj_per_bit"] == pytest.approx(0.36, abs=1e-12)
    assert found["bias_vref_energy_pj_per_ui"] == pytest.approx(0.21, abs=1e-12)


def test_energy_counts_the_references_at_one_eighth():
    base = lane.energy(CHARGES, 1.8, 1.2, 10, 0.0)
    doubled = lane.energy(dict(CHARGES, energy_ref_vdd=-1e-12, energy_ref_vddq=-2e-12), 1.8, 1.2, 10, 0.0)
    assert doubled["rx_energy_pj_per_bit"] - base["rx_energy_pj_per_bit"] == pytest.approx(0.21 / 8, abs=1e-12)
    assert doubled["rx_energy_one_bit_pj_per_bit"] - base["rx_energy_one_bit_pj_per_bit"] == pytest.approx(0.21, abs=1e-12)


def test_energy_counts_the_vddq_charge_at_vddq():
    base = lane.energy(CHARGES, 1.8, 1.2, 10, 0.0)["rx_energy_one_bit_pj_per_bit"]
    without = lane.energy(dict(CHARGES, energy_ref_vddq=0.0), 1.8, 1.2, 10, 0.0)["rx_energy_one_bit_pj_per_bit"]
    assert base == pytest.approx(0.84, abs=1e-12)
    assert base - without == pytest.approx(0.12, abs=1e-12)


def test_energy_counts_the_tap_charge_once_at_vdd():
    found = lane.energy(CHARGES, 1.8, 1.2, 10, 0.4e-12)
    without = lane.energy(dict(CHARGES, energy_dll=0.0), 1.8, 1.2, 10, 0.4e-12)
    doubled = lane.energy(dict(CHARGES, energy_dll=-3e-12), 1.8, 1.2, 10, 0.4e-12)
    for name in ("rx_energy_pj_per_bit", "rx_energy_one_bit_pj_per_bit"):
        assert found[name] - without[name] == pytest.approx(0.27, abs=1e-12)
        assert doubled[name] - found[name] == pytest.approx(0.27, abs=1e-12)
    assert without["tap_energy_pj_per_bit"] == 0.0
    assert found["odt_energy_pj_per_bit"] == without["odt_energy_pj_per_bit"]


def test_energy_without_bits_fails():
    with pytest.raises(link.MeasureError):
        lane.energy(CHARGES, 1.8, 1.2, 0, 0.0)


@pytest.mark.parametrize("name", sorted(CHARGES))
def test_energy_without_a_charge_fails(name):
    with pytest.raises(KeyError):
        lane.energy({key: value for key, value in CHARGES.items() if key != name}, 1.8, 1.2, 10, 0.0)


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
    assert seconds == pytest.approx(612.345 / 115)
    assert points == pytest.approx(10949 / 115)


@pytest.mark.parametrize("name", ["rusage_missing.log", "rusage_twice.log", "rusage_cpu_missing.log",
                                  "rusage_cpu_twice.log", "rusage_cpu_garbled.log"])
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


def test_lane_bits_for_the_default_and_a_long_run():
    assert lane.lane_bits() == lane.LANE_BITS == 323
    assert lane.lane_bits(1024) == 1091


def test_lane_bits_below_two_periods_fails():
    with pytest.raises(link.MeasureError):
        lane.lane_bits(253)


@pytest.mark.parametrize("phase, steps, code", [(2, 2, 4), (2, -2, 0), (4, -1, 3), (15, 2, 1), (1, -2, 15), (7, 0, 7)])
def test_phase_steps_from_the_chosen_code_wrap_at_sixteen(phase, steps, code):
    assert lane.stepped(phase, steps) == code


@pytest.mark.parametrize("text, value", [(None, 5), ("", 5), ("3", 3), (" -2 ", -2), ("1024", 1024)])
def test_option_from_the_environment(text, value):
    environment = {} if text is None else {"LANE_PHASE_STEPS": text}
    assert lane.option("LANE_PHASE_STEPS", 5, environment) == value


@pytest.mark.parametrize("text", ["x", "1.5", "2 steps"])
def test_garbled_option_fails(text):
    with pytest.raises(link.MeasureError, match="LANE_PHASE_STEPS"):
        lane.option("LANE_PHASE_STEPS", 0, {"LANE_PHASE_STEPS": text})


def test_eyes_take_the_pad_around_vref_and_tap_c_around_half_vdd():
    time, pad = columns("eye_delay400.txt", 2)
    waves = {"v(pad)": pad, "v(xdq.xrx.vref_rx)": np.full_like(time, 1.0), "v(xdq.xrx.tap_c)": pad}
    found_pad, found_tap = lane.eyes(time, waves, 1.8, 323)
    # the swing runs from 0.6 to 1.2 V, so Vref at 1.0 V leaves 2 x 0.2 V and VDD/2 leaves 2 x 0.3 V
    assert found_pad["height_v"] == pytest.approx(0.4, abs=1e-6)
    assert found_tap["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert found_tap["width_ui"] == pytest.approx(1.0, abs=1e-6)


def square(times, start, stop, step=1e-12):
    """A 0 to 1 V wave that toggles at each of `times`, with 2 ps edges."""
    time = np.arange(start, stop, step)
    level = np.zeros_like(time)
    for moment in times:
        level = np.where(time >= moment, 1 - level, level)
    return time, np.convolve(level, np.ones(2) / 2, mode="same")


def margins_case(data_times, clock_times, start=0.0, end=20 * UI):
    time, data = square(data_times, -UI, 22 * UI)
    _, clock = square(clock_times, -UI, 22 * UI)
    return lane.sampling_margins(time, data, clock, 0.5, start, end)


DATA_TIMES = [UI * k for k in range(1, 20)]


def test_sampling_margins_known_answer():
    # rising clock edges 0.3 UI after every data crossing, one of them only 0.2 UI after
    clock = sorted([UI * (k + 0.3) for k in range(2, 18, 2)] + [UI * (k + 0.8) for k in range(2, 18, 2)])
    clock[4] = UI * (6 + 0.2)
    early, late = margins_case(DATA_TIMES, clock)
    assert early == pytest.approx(0.2, abs=0.01)
    assert late == pytest.approx(0.7, abs=0.01)


def test_sampling_margins_late_edge_swaps_the_two():
    clock = sorted([UI * (k + 0.75) for k in range(2, 18, 2)] + [UI * (k + 1.25) for k in range(2, 18, 2)])
    early, late = margins_case(DATA_TIMES, clock)
    assert early == pytest.approx(0.75, abs=0.01)
    assert late == pytest.approx(0.25, abs=0.01)


def test_sampling_margins_count_rising_edges_in_the_window_only():
    # the falling edges sit 0.05 UI from data, and the one rising edge at 0.1 UI lies before the window
    clock = [UI * 1.1, UI * 1.6] + sorted([UI * (k + 0.4) for k in range(4, 18, 2)] + [UI * (k + 0.95) for k in range(4, 18, 2)])
    early, late = margins_case(DATA_TIMES, clock, start=3 * UI)
    assert early == pytest.approx(0.4, abs=0.01)
    assert late == pytest.approx(0.6, abs=0.01)


def test_sampling_margins_without_data_on_both_sides_fails():
    with pytest.raises(link.MeasureError):
        margins_case([UI * 15], [UI * 4.5, UI * 5.5])


def test_sampling_margins_of_a_garbled_wave_fail():
    time, data = square(DATA_TIMES, 0, 21 * UI)
    data[100] = np.nan
    with pytest.raises(link.MeasureError):
        lane.sampling_margins(time, data, data, 0.5, 0, 20 * UI)


def load_runs():
    path = pathlib.Path(__file__).resolve().parent.parent / "doc" / "plots" / "lane_runs.py"
    spec = importlib.util.spec_from_file_location("lane_runs", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runs = load_runs()

LOG = """phase_code = 2
vref_code = 33
chosen_phase_code = 2
phase_steps = -2
odt_code = 64
vref_code = 33
trim_a_code = 2
trim_b_code = 1
phase_code = 0
lane_cpu_s_per_bit = 2.519
lane_points_per_bit = 67.0
errors_long = 3
bits_long = 272
errors_even_long = 0
errors_odd_long = 3
eye_height_mv = 151.2
eye_width_ui = 0.7731
tap_c_eye_width_ui = 0.8123
note = text
"""


def test_figures_keep_the_last_value_as_signoff_does():
    found = runs.figures(LOG)
    assert found["phase_code"] == 0
    assert found["chosen_phase_code"] == 2
    assert found["phase_steps"] == -2
    assert found["eye_width_ui"] == pytest.approx(0.7731)
    assert found["errors_odd_long"] == 3 and found["errors_even_long"] == 0
    assert "note" not in found


def test_supply_from_the_header():
    assert runs.supply(".param vdd=1.8\n.param vddq=1.2\n") == pytest.approx(1.8)
    assert runs.supply(".PARAM VDD = 1.62\n") == pytest.approx(1.62)


@pytest.mark.parametrize("header", [".param vddq=1.2\n", ".param vdd=1.8\n.param vdd=1.6\n", ".param vdd=high\n"])
def test_supply_missing_or_twice_fails(header):
    with pytest.raises(runs.RecordError):
        runs.supply(header)


def run_folder(tmp_path, log=None, channel="long"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    bench = runs.BENCHES[channel]
    (tmp_path / "run.json").write_text(json.dumps({
        "channel": channel, "bench": bench, "steps": -2, "compared_bits": 256, "command": "signoff sim",
        "commit": "abc1234", "tree": "project tree", "signoff_exit": 1, "load_before": 1.0, "load_after": 1.0}))
    if log is not None:
        folder = tmp_path / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return tmp_path


def test_result_of_a_lane_that_never_ran_is_a_failure(tmp_path):
    found = runs.result(run_folder(tmp_path))
    assert found["status"].startswith("failed:") and "command.log was not written" in found["status"]


def test_result_keeps_the_lane_failure(tmp_path):
    found = runs.result(run_folder(tmp_path, "odt_code = 64\nlane failed: rclk did not run: fewer than two reads\n"))
    assert found["status"] == "failed: lane failed: rclk did not run: fewer than two reads"


def test_result_without_a_figure_fails(tmp_path):
    log = LOG.replace("errors_odd_long = 3\n", "")
    with pytest.raises(runs.RecordError, match="errors_odd_long"):
        runs.result(run_folder(tmp_path, log))


def test_result_without_run_settings_fails(tmp_path):
    with pytest.raises(runs.RecordError, match="run.json"):
        runs.result(tmp_path)


def test_result_without_waves_fails(tmp_path):
    folder = run_folder(tmp_path, LOG)
    (folder / "spec" / "lane" / "tt" / "header.spice").write_text(".param vdd=1.8\n")
    (folder / "spec" / "lane" / "tt" / "lane_long.log").write_text((CASES / "rusage.log").read_text())
    with pytest.raises(spice.SimulationError, match="lane_long.txt was not written"):
        runs.result(folder)


def test_scan_needs_every_step(tmp_path):
    with pytest.raises(runs.RecordError, match="each of"):
        runs.record_scan([run_folder(tmp_path)], "serially")


def test_result_without_the_lane_deck_log_fails(tmp_path):
    with pytest.raises(runs.RecordError, match="lane_long.log was not written"):
        runs.result(run_folder(tmp_path, LOG))


def test_scan_with_a_step_twice_fails(tmp_path):
    folders = []
    for index, steps in enumerate([-2, -1, 0, 1, 2, 2]):
        folder = run_folder(tmp_path / str(index))
        settings = json.loads((folder / "run.json").read_text())
        (folder / "run.json").write_text(json.dumps(settings | {"steps": steps}))
        folders.append(folder)
    with pytest.raises(runs.RecordError, match="each of"):
        runs.record_scan(folders, "serially")


def test_mean_vref_from_the_first_bit_on():
    time = np.linspace(0, 2 * lane.START, 201)
    waves = {"v(xdq.xrx.vref_rx)": np.where(time > lane.START, 1.1, 0.2)}
    assert lane.mean_vref(time, waves) == pytest.approx(1.1)


def test_model_eyes_over_the_lanes_bits_beside_the_worst_case():
    slice = Slice.nominal()
    worst = {"model_eye_height_mv": 900.0, "model_eye_width_ui": 0.8}
    found = lane.model_eyes(slice, worst, 323, 1.2)
    assert found["model_prbs_eye_height_mv"] == pytest.approx(2e3 * (1.2 - slice.low_v), abs=0.1)
    assert 0.98 < found["model_prbs_eye_width_ui"] < 1.0
    assert found["model_worst_eye_height_mv"] == 900.0
    assert found["model_worst_eye_width_ui"] == 0.8


def test_model_eyes_about_a_vref_above_the_high_level_fail():
    with pytest.raises(link.MeasureError, match="fewer than twice"):
        lane.model_eyes(Slice.nominal(), {"model_eye_height_mv": 900.0, "model_eye_width_ui": 0.8}, 323, 1.9)


def test_model_eyes_without_a_worst_case_fail():
    with pytest.raises(KeyError):
        lane.model_eyes(Slice.nominal(), {"model_eye_height_mv": 900.0}, 323, 1.2)
