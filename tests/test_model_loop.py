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
    found = loop.tolerance(corners[0], 50e6, 0.01, 1.0)
    # a 1 UI eye less 7 sigma of 5 ps each side, the step and the loop's dither, and seed 3's
    # random draw, which makes an error at 0.46 UIpp
    assert 0.4 < found.uipp < 0.75 and not found.at_limit
    assert found.worst_seed == 3
    periods = loop.run_periods(50e6, UI)
    count = loop.sequence_bits(periods, 1.0)
    for seed in loop.SEEDS:
        assert loop.passes(loop.run(corners[0], periods, seed, sj_uipp=found.uipp, sj_hz=50e6, count=count))
    above = found.uipp + 0.01 / 2 ** loop.HALVINGS
    assert not loop.passes(loop.run(corners[0], periods, found.worst_seed, sj_uipp=above, sj_hz=50e6, count=count))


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


def stub(passing):
    """An evaluate() for scan: one seed that passes wherever passing(amplitude) holds."""
    return lambda amplitudes: [((), 1) if passing(amplitude) else ((1,), 1) for amplitude in amplitudes]


@pytest.mark.parametrize("chunk", [1, 16, 400])
def test_scan_stops_below_a_hole(chunk):
    def passing(amplitude):
        return amplitude < 2.7 + 1e-9 or 3.4 - 1e-9 < amplitude < 3.45
    found = loop.scan(stub(passing), 0.05, 8.0, chunk=chunk)
    assert found == (pytest.approx(2.7), False, 1)


def test_doubling_would_land_above_the_hole():
    def passing(amplitude):
        return amplitude < 2.7 + 1e-9 or 3.4 - 1e-9 < amplitude < 3.45
    # the doubling from 0.425 passes at 0.85, 1.7 and 3.4 and fails first at 6.8
    assert all(passing(0.425 * 2 ** step) for step in range(4)) and not passing(6.8)
    assert loop.scan(stub(passing), 0.05, 8.0).uipp < 2.7 + 1e-9


def test_bisection_of_the_last_step():
    found = loop.scan(stub(lambda amplitude: amplitude < 2.723), 0.05, 8.0)
    # 2.70 passes and 2.75 fails on the grid, then 2.70625, 2.7125 and 2.71875 pass and 2.725 fails
    assert found.uipp == pytest.approx(2.71875)
    assert loop.scan(stub(lambda amplitude: amplitude < 0.253), 0.01, 1.0).uipp == pytest.approx(0.2525)


def test_bisection_stops_at_its_first_failure():
    # a failure at 2.7125 under passes at 2.71875: the bisection's points all run, and none is skipped
    found = loop.scan(stub(lambda amplitude: amplitude < 2.723 and abs(amplitude - 2.7125) > 1e-9), 0.05, 8.0)
    assert found.uipp == pytest.approx(2.70625)


def test_scan_to_its_limit_is_a_bound():
    found = loop.scan(stub(lambda amplitude: True), 0.05, 1.02)
    assert found == (1.02, True, 1)


def test_scan_failing_at_zero_reads_zero():
    assert loop.scan(stub(lambda amplitude: False), 0.05, 8.0) == (0.0, False, 1)


def test_bad_scans_fail():
    with pytest.raises(ValueError):
        loop.scan(stub(lambda amplitude: True), 0.0, 8.0)
    with pytest.raises(ValueError):
        loop.scan(lambda amplitudes: [((), 1)], 0.05, 8.0)


def seed_runs(limits):
    """An evaluate() for scan in which each seed fails above its own amplitude."""
    seeds = list(limits)

    def evaluate(amplitudes):
        found = []
        for amplitude in amplitudes:
            runs = [loop.Run(None, int(amplitude > limits[seed] + 1e-9), 100, 0.0, limits[seed] - amplitude)
                    for seed in seeds]
            found.append(loop.verdicts(runs, seeds))
        return found
    return evaluate


@pytest.mark.parametrize("order", [1, -1])
def test_the_weakest_seed_sets_the_figure(order):
    limits = dict(list({1: 3.1, 2: 3.0, 3: 2.43, 4: 2.9, 5: 3.2}.items())[::order])
    found = loop.scan(seed_runs(limits), 0.05, 8.0)
    # 2.40 passes for every seed, then seed 3 fails at 2.45 and bisects to 2.425
    assert found == (pytest.approx(2.425), False, 3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_seed_nearest_failure_is_named_at_the_limit(order):
    limits = dict(list({1: 9.0, 2: 8.5, 3: 9.5}.items())[::order])
    assert loop.scan(seed_runs(limits), 0.05, 8.0) == (8.0, True, 2)


def test_tolerance_is_the_smallest_of_its_seeds():
    slice = Slice.nominal()
    corner = loop.slicing_corners(dataclasses.replace(slice, vref_code=33), pda.slice_eye(slice))[0]
    alone = {seed: loop.tolerance(corner, 50e6, 0.01, 1.0, seeds=[seed]).uipp for seed in (1, 2, 3)}
    assert alone[3] < min(alone[1], alone[2]) - 0.05
    for seeds in ([1, 2, 3], [3, 2, 1]):
        found = loop.tolerance(corner, 50e6, 0.01, 1.0, seeds=seeds)
        assert found == (alone[3], False, 3)


def test_run_length_follows_the_unit_interval():
    assert loop.run_periods(0.5e6, 625e-12) == 4000 + loop.SETTLE_PERIODS
    # two cycles of 2 us at 400 ps are 10,000 bits
    assert loop.run_periods(0.5e6, 400e-12) == 5000 + loop.SETTLE_PERIODS
    assert loop.run_periods(0.25e6, 625e-12) == 6400 + loop.SETTLE_PERIODS
    assert loop.run_periods(0.25e6, 400e-12) == 10000 + loop.SETTLE_PERIODS
    assert loop.run_periods(50e6, 400e-12) == 4000 + loop.SETTLE_PERIODS
    with pytest.raises(ValueError):
        loop.run_periods(0.5e6, 0.0)


def test_tolerance_takes_the_slice_unit_interval(monkeypatch):
    seen = []

    class Everything:
        def __init__(self, slice, periods, count, **options):
            seen.append(periods)

        def run(self, seeds, amplitudes, **options):
            return [loop.Run(None, 0, 100, 0.0, 0.2) for _ in seeds]

    monkeypatch.setattr(loop, "Batch", Everything)
    fast = dataclasses.replace(Slice.nominal(), ui_s=400e-12)
    assert loop.tolerance(fast, 0.5e6, 0.05, 0.2) == (0.2, True, 1)
    assert seen == [5000 + loop.SETTLE_PERIODS]
    assert loop.rj_default(fast) == pytest.approx(0.0125)


def test_each_seed_has_its_own_phase():
    phases = [loop.sj_phase(seed) for seed in loop.SEEDS]
    assert phases[0] == 0.0
    assert len({round(phase, 6) for phase in phases}) == len(phases)
    gaps = np.diff(sorted(phases + [2 * np.pi]))
    assert gaps.max() < 2 * np.pi / 4


@pytest.mark.parametrize("hz, amplitudes", [(50e6, (0.55, 0.75)), (0.5e6, (1.5, 9.0))])
@pytest.mark.parametrize("options", [{}, {"ckb_pair": True}, {"lock_updates": 6, "depth": 3}, {"latency_periods": 7}])
def test_batched_runs_match_single_runs(hz, amplitudes, options):
    slice = Slice.nominal()
    periods = 600
    count = loop.sequence_bits(periods, max(amplitudes))
    seeds = [1, 4, 7]
    settings = {"depth": 1, **options}
    cases = [(seed, amplitude) for amplitude in amplitudes for seed in seeds]
    batch = loop.Batch(slice, periods, count, sj_hz=hz)
    runs = batch.run([seed for seed, _ in cases], [amplitude for _, amplitude in cases], **settings)
    errors = []
    for (seed, amplitude), found in zip(cases, runs):
        single = loop.run(slice, periods, seed, sj_uipp=amplitude, sj_hz=hz, count=count, **settings)
        assert np.array_equal(found.positions, single.positions)
        assert (found.errors, found.compared) == (single.errors, single.compared)
        assert found.ber == pytest.approx(single.ber, rel=1e-9, abs=1e-30)
        assert found.worst_margin_ui == pytest.approx(single.worst_margin_ui, abs=1e-12)
        errors.append(single.errors)
    # some cases pass and some fail, and the seeds move differently
    assert min(errors) == 0 < max(errors)
    assert len({tuple(found.positions) for found in runs}) > 1


def test_bad_batches_fail():
    batch = loop.Batch(Slice.nominal(), 100, loop.sequence_bits(100, 0.5))
    with pytest.raises(ValueError):
        batch.run([1, 2], [0.1])
    with pytest.raises(ValueError):
        batch.run([1], [2.0])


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
