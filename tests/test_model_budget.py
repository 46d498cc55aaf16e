import dataclasses
import math
import pathlib

import pytest

from model import budget, loop
from model.params import Slice

UI = 625e-12
STEP = UI / 8


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_offset_costs_twice_its_size_either_way(offset):
    assert budget.left_uipp(0.6, offset) == pytest.approx(0.52)
    assert budget.left_uipp(0.6, offset, [0.05, 0.01]) == pytest.approx(0.40)


def test_q_function_at_the_budget_rate():
    assert budget.q_inverse(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert budget.q(budget.q_inverse(1e-6)) == pytest.approx(1e-6, rel=1e-6)
    assert budget.q(0) == 0.5
    with pytest.raises(ValueError):
        budget.q_inverse(0.7)


def test_nominal_budget_lines():
    slice = Slice.nominal()
    lines, left = budget.timing(slice)
    values = {line.name.split(",")[0]: line.ui for line in lines}
    assert values["half the eye width at the pad"] == pytest.approx(0.5, abs=0.002)
    assert values["sample offset"] == pytest.approx(-0.0625)
    assert values["random jitter"] == pytest.approx(-7.034 * 5 / 625, abs=1e-4)
    assert values["rx_amp duty-cycle error and ISI"] == 0 and values["ck/ckb skew"] == pytest.approx(0, abs=1e-12)

    # raised-cosine edge of 0.3 UI: level error over the slope, as a secant from the crossing at Vref
    swing = slice.high_v - slice.low_v
    vref = slice.vref_levels_v[33]

    def crossing(level):
        return math.acos(1 - 2 * (level - slice.low_v) / swing) / math.pi * 0.3

    worst = max(abs(crossing(vref + error) - crossing(vref)) for error in (0.0425, -0.0425))
    assert values["slicing error at the worse of +-42.5 mV"] == pytest.approx(-worst, rel=1e-3)
    assert left == pytest.approx(2 * sum(values.values()), abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_rx_duty_error_costs_half_a_side(rise, fall):
    slice = dataclasses.replace(Slice.nominal(), rx_delay_rise_s=[rise] * 3, rx_delay_fall_s=[fall] * 3)
    lines, _ = budget.timing(slice)
    assert dict(lines)["rx_amp duty-cycle error and ISI"] == pytest.approx(-0.04)


def test_rx_delay_against_overdrive_spreads_the_crossings():
    slice = dataclasses.replace(Slice.nominal(), rx_overdrive_v=[0.05, 0.55, 0.65],
                                rx_delay_rise_s=[200e-12, 100e-12, 100e-12], rx_delay_fall_s=[200e-12, 100e-12, 100e-12])
    lines, _ = budget.timing(slice)
    # overdrives from half the eye height (0.573 V) to the larger side (0.576 V) sit on the flat part
    assert dict(lines)["rx_amp duty-cycle error and ISI"] == pytest.approx(0, abs=1e-6)
    eye = budget.pda.slice_eye(slice)._replace(height_v=0.1)
    rx, _ = budget.rx_spread_ui(slice, eye, 1)
    assert rx == pytest.approx((200e-12 - 100e-12) / 0.5 * 0.5 / UI, rel=1e-3)


@pytest.mark.parametrize("moves", [(+10e-12, -15e-12), (-15e-12, +10e-12)])
def test_skew_is_the_largest_either_sign(moves):
    slice = Slice.nominal()
    ckb = list(slice.ckb_s)
    ckb[3] += moves[0]
    ckb[9] += moves[1]
    slice = dataclasses.replace(slice, ckb_s=ckb)
    assert budget.skew_ui(slice) == pytest.approx(15e-12 / UI)


def test_largest_step_from_the_ck_edges():
    slice = Slice.nominal()
    ck = list(slice.ck_s)
    ck[5] += 20e-12
    slice = dataclasses.replace(slice, ck_s=ck)
    assert budget.steps_ui(slice).max() == pytest.approx((STEP + 20e-12) / UI)
    assert budget.steps_ui(slice).sum() == pytest.approx(2.0)
    lines, _ = budget.timing(slice)
    assert dict(lines)["sample offset, half the largest step"] == pytest.approx(-(STEP + 20e-12) / 2 / UI)


@pytest.mark.parametrize("rise, fall", [(0.25, 0.20), (0.20, 0.25)])
def test_interval_takes_the_shorter_edge(rise, fall):
    slice = dataclasses.replace(Slice.nominal(), delay_b_rise_s=[rise * UI] * 4, delay_b_fall_s=[fall * UI] * 4)
    assert budget.interval_ui(slice, 1, 2) == pytest.approx((0.25, 0.20))


CASES = pathlib.Path(__file__).resolve().parent / "cases"
# blocks bench of the CI run at f25a592 at tt (build/signoff/slice/spec/blocks/tt/slice_long.json)
BLOCKS_TT = CASES / "model" / "slice_blocks_tt_f25a592.json"


def every_line_apart():
    """The nominal slice with each timing line at its own known size."""
    slice = Slice.nominal()
    ck, ckb = list(slice.ck_s), list(slice.ckb_s)
    ck[5] += 20e-12
    ckb[5] += 20e-12
    ckb[3] += 10e-12
    rise = list(slice.delay_a_rise_s)
    rise[1] += 0.02 * UI
    return dataclasses.replace(slice, ck_s=ck, ckb_s=ckb, delay_a_rise_s=rise,
                               rx_delay_rise_s=[100e-12] * 3, rx_delay_fall_s=[150e-12] * 3)


def test_each_timing_line_counts_once():
    slice = every_line_apart()
    lines, left = budget.timing(slice)
    eye = budget.pda.slice_eye(slice)
    offset = (STEP + 20e-12) / 2 / UI
    swing = slice.high_v - slice.low_v

    def crossing(level):
        return math.acos(1 - 2 * (level - slice.low_v) / swing) / math.pi * 0.3

    slicing = max(abs(crossing(eye.vref_v + error) - crossing(eye.vref_v)) for error in (0.0425, -0.0425))
    costs = {"rx_amp duty-cycle error and ISI": 0.04, "cell A rising against falling": 0.01,
             "ck/ckb skew, odd bits": 0.016, "random jitter": 7.034 * 5 / 625,
             "slicer aperture and setup, allowance": 0.01, "slicing error at the worse of +-42.5 mV": slicing}
    assert slicing > 0.005
    values = {line.name.split(",")[0] if line.name.startswith("random") else line.name: line.ui for line in lines}
    assert values == pytest.approx({"half the eye width at the pad": eye.width_ui / 2,
                                    "sample offset, half the largest step": -offset,
                                    **{name: -cost for name, cost in costs.items()}}, abs=2e-4)
    # a line doubled or left out moves the total by 0.01 UIpp at least
    assert left == pytest.approx(eye.width_ui - 2 * offset - 2 * sum(costs.values()), abs=5e-4)


@pytest.fixture(scope="module")
def blocks_tt():
    return Slice.from_json(BLOCKS_TT)


@pytest.mark.parametrize("depth, margin", [(1, 0.1378), (2, 0.0697), (3, 0.0697)])
def test_tracking_line_is_the_run_worst_margin(blocks_tt, depth, margin):
    tracking = budget.tracking(blocks_tt, depth=depth)
    run = loop.run(blocks_tt, loop.run_periods(0.5e6, blocks_tt.ui_s), 1, sj_uipp=2.0, sj_hz=0.5e6, depth=depth)
    assert tracking["latency_bits"] == 15
    assert tracking["closest_approach_ui"] == run.worst_margin_ui == pytest.approx(margin, abs=1e-3)
    # the even-sample bound, interval 0.2612 less slope x (16 D + 15), lies far above the run
    assert tracking["even_bound_ui"] == pytest.approx(0.2612 - 1.9635e-3 * (16 * depth + 15), abs=1e-3)
    assert tracking["even_bound_ui"] - tracking["closest_approach_ui"] > 0.06
    assert tracking["holds"] == loop.passes(run)


def test_tracking_fails_where_the_run_fails(blocks_tt):
    tracking = budget.tracking(blocks_tt, depth=3, sj_uipp=4.0)
    assert not tracking["holds"]
    assert tracking["closest_approach_ui"] < 0.05


# the 0.5 MHz tolerance at the own threshold of ``python3 model/sweep.py --pole-ps 520 --out
# doc/plots/jtol_pole`` at a25c649 (doc/plots/jtol_pole_frequency.csv), seed 1 with the doubling search;
# at D = 2 that search stepped over a hole and the scan of seed 1 stops below it, at 2.125 UIpp
@pytest.mark.parametrize("depth, recorded, hole", [(1, 3.1328, False), (2, 2.7656, True), (3, 2.1250, False)])
def test_pole_slice_low_frequency_tolerance_from_its_sweep(depth, recorded, hole):
    pole = Slice.single_pole(520e-12)
    alone = loop.tolerance(pole, 0.5e6, 0.05, 64.0, seeds=(1,), depth=depth)
    every = loop.tolerance(pole, 0.5e6, 0.05, 64.0, depth=depth)
    assert not alone.at_limit and not every.at_limit
    if hole:
        assert 1.5 < alone.uipp < recorded - 0.5
    else:
        assert alone.uipp == pytest.approx(recorded, abs=0.01)
    assert every.uipp <= alone.uipp
    assert budget.tracking(pole, depth=depth, sj_uipp=every.uipp)["holds"]


def with_ck(moves):
    slice = Slice.nominal()
    ck = list(slice.ck_s)
    for code, move in moves.items():
        ck[code] += move
    return dataclasses.replace(slice, ck_s=ck)


def test_inl_of_an_ideal_selector_is_zero():
    assert budget.inl_ui(Slice.nominal()) == pytest.approx(0, abs=1e-12)
    shifted = dataclasses.replace(Slice.nominal(), ck_s=[edge + 100e-12 for edge in Slice.nominal().ck_s])
    assert budget.inl_ui(shifted) == pytest.approx(0, abs=1e-12)


def test_inl_sees_a_one_step_slip():
    assert budget.inl_ui(with_ck({7: STEP})) == pytest.approx(0.125)
    # codes 8 to 15 one step late read a step, where a mean removed would read half of one
    assert budget.inl_ui(with_ck({code: STEP for code in range(8, 16)})) == pytest.approx(0.125)


def test_inl_sees_a_swapped_pair():
    assert budget.inl_ui(with_ck({5: STEP, 6: -STEP})) == pytest.approx(0.125)


@pytest.mark.parametrize("moves", [{3: 10e-12, 9: -14e-12}, {3: -14e-12, 9: 10e-12}])
def test_inl_takes_the_largest_of_either_sign(moves):
    assert budget.inl_ui(with_ck(moves)) == pytest.approx(14e-12 / UI)


def test_inl_counts_code_15_modulo_a_period():
    assert budget.inl_ui(with_ck({15: -2 * UI})) == pytest.approx(0, abs=1e-12)


def test_slicing_beyond_the_pulse_fails():
    with pytest.raises(budget.link.MeasureError):
        budget.slicing_ui(Slice.nominal(), 1.79, 0.033)
