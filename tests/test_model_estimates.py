import dataclasses

import pytest

from model.estimates import choose_depth, estimates
from model.params import Slice

UI = 625e-12


@pytest.fixture(scope="module")
def nominal():
    return estimates(Slice.nominal())


def test_nominal_codes_and_eye(nominal):
    assert (nominal["vref_code"], nominal["trim_a"], nominal["trim_b"]) == (33, 1, 1)
    assert nominal["model_eye_width_ui"] == pytest.approx(1.0, abs=0.005)
    assert nominal["model_eye_height_mv"] == pytest.approx(1146, abs=2)
    assert nominal["model_tap_c_eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    # eye centre at tap C 1.6825 ns, ck at 300 ps plus 78.125 ps a code: 1.7 codes, modulo one UI
    assert nominal["model_phase_code"] == 2
    assert nominal["phase_inl_ui"] == pytest.approx(0, abs=1e-9)
    assert nominal["loop_latency_bits"] == 11


@pytest.mark.parametrize("depth", [1, 2, 3])
def test_nominal_low_frequency_tolerance_near_the_slew_limit(nominal, depth):
    # slew limit at M = 16: 0.125 / (16 D) UI a bit against pi f UI per UIpp
    slew_limit = 0.125 / (16 * depth) / (3.14159 * 0.5e6 * UI)
    assert 0.6 * slew_limit < nominal[f"jtol_lf_d{depth}_uipp"] < 1.2 * slew_limit
    # seed 3's random draw makes an error at 0.46 UIpp
    assert 0.4 < nominal[f"jtol_hf_d{depth}_uipp"] < nominal["budget_hf_uipp"]


def test_nominal_depth_is_the_largest_smaller_margin(nominal):
    # the clean pulse leaves 50 MHz far above its row, so the fastest loop wins
    assert nominal["depth"] == 1
    assert nominal["jtol_lf_uipp"] == nominal["jtol_lf_d1_uipp"]
    assert nominal["jtol_hf_uipp"] == nominal["jtol_hf_d1_uipp"]
    assert nominal["jtol_hf_uipp"] == min(nominal["jtol_hf_threshold_up_uipp"], nominal["jtol_hf_threshold_down_uipp"])
    assert not nominal["jtol_lf_at_limit"]


def test_nominal_tolerance_holds_every_seed(nominal):
    assert nominal["jtol_seeds"] == 8
    assert nominal["jtol_hf_worst_seed"] == 3
    assert nominal["jtol_hf_at_limit"] == 0
    assert nominal["jtol_lf_worst_seed"] in range(1, 9)


def found(*pairs):
    return {depth: (lf, False, [hf, hf + 0.05]) for depth, (lf, hf) in enumerate(pairs, start=1)}


@pytest.mark.parametrize("pairs, depth", [
    (((3.1, 0.17), (1.97, 0.21), (1.43, 0.21)), 1),
    (((1.97, 0.21), (3.1, 0.17), (1.43, 0.21)), 2),
    (((2.6, 0.12), (2.2, 0.16), (2.3, 0.30)), 3),
    (((2.3, 0.30), (2.2, 0.16), (2.6, 0.12)), 1),
    (((2.4, 0.18), (2.4, 0.18), (2.4, 0.18)), 2),
    (((2.4, 0.18), (2.0, 0.30), (2.4, 0.18)), 1),
    (((1.0, 0.10), (1.5, 0.05), (0.5, 0.20)), 1),
])
def test_depth_takes_the_largest_smaller_margin(pairs, depth):
    assert choose_depth(found(*pairs)) == depth


def test_slice_depth_is_kept():
    interval = [0.2125 * UI] * 4
    narrow = dataclasses.replace(Slice.nominal(), delay_a_rise_s=interval, delay_a_fall_s=interval, depth=3)
    figures = estimates(narrow, depths=())
    assert figures["depth"] == 3
    assert figures["jtol_lf_uipp"] == figures["jtol_lf_d3_uipp"]
    assert "jtol_lf_d2_uipp" not in figures
    # the even samples' bound at the logic's 11 bits, 0.2125 less 59 slopes, and the run's worst sample
    assert figures["lf_even_bound_ui"] == pytest.approx(0.097, abs=1e-3)
    assert figures["lf_closest_approach_ui"] < figures["lf_even_bound_ui"]
