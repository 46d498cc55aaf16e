import dataclasses

import pytest

from model.estimates import estimates
from model.params import Slice

UI = 625e-12


@pytest.fixture(scope="module")
def nominal():
    return estimates(Slice.nominal())


def test_nominal_codes_and_eye(nominal):
    assert (nominal["vref_code"], nominal["trim_a"], nominal["trim_b"], nominal["depth"]) == (33, 1, 1, 2)
    assert nominal["model_eye_width_ui"] == pytest.approx(1.0, abs=0.005)
    assert nominal["model_eye_height_mv"] == pytest.approx(1146, abs=2)
    assert nominal["model_tap_c_eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    # eye centre at tap C 1.6825 ns, ck at 300 ps plus 78.125 ps a code: 1.7 codes, modulo one UI
    assert nominal["model_phase_code"] == 2


def test_nominal_jitter_tolerance(nominal):
    # slew limit of D = 2, M = 16 at 0.5 MHz: 0.125 / 32 UI a bit against pi f UI per UIpp
    slew_limit = 0.125 / 32 / (3.14159 * 0.5e6 * UI)
    assert 2.0 < nominal["jtol_lf_uipp"] < 1.2 * slew_limit
    assert not nominal["jtol_lf_at_limit"]
    assert 0.5 < nominal["jtol_hf_uipp"] < nominal["budget_hf_uipp"]
    assert nominal["jtol_hf_uipp"] == min(nominal["jtol_hf_threshold_up_uipp"], nominal["jtol_hf_threshold_down_uipp"])


def test_budget_lines_add_up(nominal):
    values = dict(nominal["budget"])
    assert nominal["budget_hf_uipp"] == pytest.approx(2 * sum(values.values()))


def test_narrow_interval_lowers_the_low_frequency_margin(nominal):
    interval = [0.2125 * UI] * 4
    narrow = dataclasses.replace(Slice.nominal(), delay_a_rise_s=interval, delay_a_fall_s=interval)
    figures = estimates(narrow, depth=3)
    assert figures["lf_closest_approach_ui"] == pytest.approx(0.087, abs=1e-3)
    assert figures["lf_closest_approach_ui"] < nominal["lf_closest_approach_ui"]
