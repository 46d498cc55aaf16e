import dataclasses

import numpy as np
import pytest

from model import budget, loop, pda
from model.frontend import FrontEnd
from model.params import Slice

UI = 625e-12
FROZEN = 10 ** 9


def centre_offset_ui(slice, position):
    """How far the ck edge of a position lies after the tap C eye centre, in UI, folded to +-0.5."""
    front = FrontEnd(slice, [0, 1] * 8, seed=1)
    offset = (slice.ck_s[position % 16] - front.latency - UI / 2) / UI
    return (offset + 0.5) % 1 - 0.5


@pytest.mark.parametrize("move", [3, -3])
def test_loop_moves_toward_the_centre_and_holds(move):
    slice = Slice.nominal()
    centre = loop.start_position(FrontEnd(slice, [0, 1] * 8, seed=1))
    result = loop.run(slice, 600, seed=1, rj_ui=0.0, start=centre + move)
    final = result.positions[-1]
    assert abs(centre_offset_ui(slice, final)) < abs(centre_offset_ui(slice, centre + move))
    assert np.sign(final - (centre + move)) == -np.sign(move)
    assert (result.positions[300:] == final).all()
    # inside the dead zone: no edge within the 0.25 UI interval of a 1 UI eye
    assert abs(centre_offset_ui(slice, final)) < 0.25
    assert result.errors == 0


@pytest.mark.parametrize("move", [3, -3])
def test_first_step_lands_eleven_bits_after_the_update(move):
    slice = Slice.nominal()
    start = loop.start_position(FrontEnd(slice, [0, 1] * 8, seed=1)) + move
    result = loop.run(slice, 100, seed=1, rj_ui=0.0, start=start, depth=1)
    moved = int(np.flatnonzero(result.positions != start)[0])
    assert result.positions[moved] == start - np.sign(move)
    # the update's last bit is the odd bit of ck period 7, bit 15
    assert 2 * moved - 15 == budget.LOGIC_LATENCY_BITS == 11


def test_no_jitter_at_the_centre_never_moves():
    result = loop.run(Slice.nominal(), 400, seed=1, rj_ui=0.0)
    assert (result.positions == result.positions[0]).all()


@pytest.mark.parametrize("drift, sign", [(0.002, 1), (-0.002, -1)])
def test_drift_makes_the_code_wrap(drift, sign):
    result = loop.run(Slice.nominal(), 3000, seed=1, drift_ui_per_bit=drift)
    wraps = result.positions // 16
    assert sign * (wraps[-1] - wraps[0]) >= 3
    assert result.errors == 0
    # the code follows 0.002 UI a bit, 0.032 steps a period
    assert sign * (result.positions[-1] - result.positions[0]) == pytest.approx(0.002 * 2 * 2984 * 8, rel=0.05)


def test_error_rate_is_the_q_function_of_the_margin():
    slice = Slice.nominal()
    start = loop.start_position(FrontEnd(slice, [0, 1] * 8, seed=1)) + 3
    late = centre_offset_ui(slice, start)
    rj = 0.03
    result = loop.run(slice, 127 * 8 + 16, seed=3, rj_ui=rj, start=start, depth=FROZEN)
    assert (result.positions == start).all()
    # 64 of every 127 PRBS7 bits change after the sample and 64 before it
    expected = 64 / 127 * (budget.q((0.5 - late) / rj) + budget.q((0.5 + late) / rj))
    assert result.ber == pytest.approx(expected, rel=0.02)
    assert result.worst_margin_ui == pytest.approx(0.5 - late, abs=1e-3)


def test_pass_needs_no_error_and_a_low_estimate():
    good = loop.Run(None, 0, 100, 1e-13, 0.1)
    assert loop.passes(good)
    assert not loop.passes(good._replace(errors=1))
    assert not loop.passes(good._replace(ber=2e-12))


def test_high_frequency_tolerance_of_the_nominal_slice():
    slice = Slice.nominal()
    corners = loop.slicing_corners(dataclasses.replace(slice, vref_code=33), pda.slice_eye(slice))
    assert corners[0].vref_levels_v[33] == pytest.approx(1.2255319 + 0.0425, abs=1e-6)
    found, bound = loop.tolerance(corners[0], 50e6, first_uipp=0.125, limit_uipp=1.0)
    # a 1 UI eye less 7 sigma of 5 ps each side, the step and the loop's dither
    assert 0.5 < found < 0.75 and not bound
    assert loop.passes(loop.run(corners[0], 2000, 1, sj_uipp=found, sj_hz=50e6))
    assert not loop.passes(loop.run(corners[0], 4016, 1, sj_uipp=found + 0.02, sj_hz=50e6))


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_slicing_corners_move_the_vref_level(offset):
    slice = dataclasses.replace(Slice.nominal(), vref_code=33, rx_offset_v=offset)
    eye = pda.slice_eye(slice)
    up, down = loop.slicing_corners(slice, eye)
    assert up.vref_levels_v[33] == pytest.approx(eye.target_v + 0.0425, abs=1e-9)
    assert down.vref_levels_v[33] == pytest.approx(eye.target_v - 0.0425, abs=1e-9)
    assert up.vref_levels_v[10] - slice.vref_levels_v[10] == pytest.approx(up.vref_levels_v[33] - slice.vref_levels_v[33])
    assert up.rx_offset_v == offset


def test_bad_loop_settings_fail():
    with pytest.raises(ValueError):
        loop.run(Slice.nominal(), 100, seed=1, update_bits=15)
    with pytest.raises(ValueError):
        loop.run(Slice.nominal(), 100, seed=1, depth=0)
    with pytest.raises(ValueError):
        loop.run(Slice.nominal(), 10, seed=1)


@pytest.mark.parametrize("move", [3, -3])
def test_lock_mode_steps_on_every_vote(move):
    slice = Slice.nominal()
    start = loop.start_position(FrontEnd(slice, [0, 1] * 8, seed=1)) + move
    deep = loop.run(slice, 100, seed=1, rj_ui=0.0, start=start, depth=3)
    lock = loop.run(slice, 100, seed=1, rj_ui=0.0, start=start, depth=3, lock_updates=4)
    # steps 11 bits after updates 1 and 2 in LOCK mode, after update 3 alone at depth 3
    assert [int(np.flatnonzero(lock.positions == start - k * np.sign(move))[0]) for k in (1, 2)] == [13, 21]
    assert int(np.flatnonzero(deep.positions != start)[0]) == 29


@pytest.mark.parametrize("shift, sign", [(0.35, -1), (-0.35, 1)])
def test_ckb_pair_pulls_the_odd_sample_off_its_edge(shift, sign):
    nominal = Slice.nominal()
    slice = dataclasses.replace(nominal, ckb_s=[edge + shift * UI for edge in nominal.ckb_s])
    alone = loop.run(slice, 600, seed=1, rj_ui=0.0, depth=1)
    paired = loop.run(slice, 600, seed=1, rj_ui=0.0, depth=1, ckb_pair=True)
    assert (alone.positions == alone.positions[0]).all()
    assert sign * (paired.positions[300:].mean() - paired.positions[0]) > 0.5
    assert paired.errors == alone.errors == 0


def test_corner_latency_from_the_select_table():
    nominal = Slice.nominal()
    assert loop.corner_latency_periods(nominal) == 5
    assert [loop.corner_latency_periods(dataclasses.replace(nominal, corner=corner)) for corner in ("tt", "ss", "ff")] \
        == [7, 7, 6]
    start = loop.start_position(FrontEnd(nominal, [0, 1] * 8, seed=1)) + 3
    result = loop.run(dataclasses.replace(nominal, corner="ff"), 100, seed=1, rj_ui=0.0, start=start, depth=1)
    # 13 bits at ff: the update's last bit 15 and six ck periods
    assert 2 * int(np.flatnonzero(result.positions != start)[0]) - 15 == 13
