import dataclasses
import json
import pathlib

import numpy as np
import pytest

from model import link, pda
from model.frontend import FrontEnd
from model.params import ParameterError, Slice

CASES = pathlib.Path(__file__).parent / "cases" / "model"
UI = 625e-12
STEP = UI / 8
BITS = np.array([0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0] * 8)


def crossing_fraction(slice):
    """Time into the raised-cosine edge of the nominal pulse at which it crosses its Vref code."""
    fraction = (slice.vref_levels_v[33] - slice.low_v) / (slice.high_v - slice.low_v)
    return np.arccos(1 - 2 * fraction) / np.pi


def test_nominal_tap_c_latency_adds_pad_rx_and_cell_a():
    front = FrontEnd(Slice.nominal(), BITS, seed=1)
    assert (front.trim_a, front.trim_b, front.vref_code) == (1, 1, 33)
    assert front.latency == pytest.approx(1e-9 + 0.15 * UI + 120e-12 + 0.25 * UI, abs=0.5e-12)


def test_pad_crossings_of_the_nominal_pulse():
    slice = Slice.nominal()
    front = FrontEnd(slice, BITS, seed=1)
    rise = 1e-9 + crossing_fraction(slice) * 0.3 * UI
    fall = 1e-9 + (1 - crossing_fraction(slice)) * 0.3 * UI
    edges = np.flatnonzero(np.diff(BITS)) + 1
    expected = edges * UI + np.where(BITS[edges] == 1, rise, fall)
    assert np.allclose(front.pad, expected, atol=0.2e-12)
    assert list(front.rising) == list(BITS[edges] == 1)


def test_sample_in_each_window_gives_its_bit():
    front = FrontEnd(Slice.nominal(), BITS, seed=1)
    for fraction in (0.05, 0.5, 0.95):
        times = front.latency + (np.arange(len(BITS)) + fraction) * UI
        assert list(front.sample("c", times)) == list(BITS)
        assert [front.state("c", time) for time in times] == list(BITS)


def test_period_samples_even_on_ck_and_odd_on_ckb():
    slice = Slice.nominal()
    centre = FrontEnd(slice, BITS, seed=1).latency + UI / 2
    ck = [centre + code * STEP for code in range(16)]
    slice = dataclasses.replace(slice, ck_s=ck, ckb_s=[edge + UI for edge in ck])
    front = FrontEnd(slice, BITS, seed=1)
    for period in range(20):
        sample = front.period(0)
        assert (sample.even_index, sample.odd_index) == (2 * period, 2 * period + 1)
        assert (sample.even, sample.odd) == (BITS[2 * period], BITS[2 * period + 1])
        assert sample.time_s == pytest.approx(centre + period * 2 * UI)


def test_odd_bits_follow_the_ckb_edges():
    slice = Slice.nominal()
    centre = FrontEnd(slice, BITS, seed=1).latency + UI / 2
    ck = [centre + code * STEP for code in range(16)]
    late = dataclasses.replace(slice, ck_s=ck, ckb_s=[edge + 1.5 * UI for edge in ck])
    front = FrontEnd(late, BITS, seed=1)
    assert [front.period(0).odd_index for _ in range(4)] == [2, 4, 6, 8]


def test_higher_position_samples_one_step_later_and_a_wrap_moves_two_bits():
    slice = Slice.nominal()
    front = {position: FrontEnd(slice, BITS, seed=1) for position in (3, 4, 19, -13)}
    samples = {position: front[position].period(position) for position in front}
    for _ in range(3):
        samples = {position: front[position].period(position) for position in front}
    assert samples[4].time_s - samples[3].time_s == pytest.approx(STEP)
    assert samples[19].time_s - samples[3].time_s == pytest.approx(2 * UI)
    assert samples[19].even_index - samples[3].even_index == 2
    assert samples[3].even_index - samples[-13].even_index == 2
    assert samples[19].even == BITS[samples[19].even_index]


def test_early_and_late_flags_around_a_tap_c_edge():
    slice = Slice.nominal()
    front = FrontEnd(slice, BITS, seed=1)
    cell_a, cell_b = 0.25 * UI, 0.25 * UI
    edge = front.taps["c"][0][3]
    before = front.taps["c"][1][2]

    # ck just before the edge at tap C: tap E already holds the next bit, sampling late
    time = edge - 0.5 * cell_a
    assert front.state("c", time) == before
    assert front.state("e", time) != before
    assert front.state("l", time) == before

    # ck just after it: tap L still holds the last bit, sampling early
    time = edge + 0.5 * cell_b
    assert front.state("c", time) != before
    assert front.state("l", time) == before
    assert front.state("e", time) != before

    # mid bit: no flag
    time = edge + UI / 2
    assert front.state("e", time) == front.state("c", time) == front.state("l", time)


def test_rx_delay_by_direction_and_overdrive():
    slice = dataclasses.replace(Slice.nominal(), rx_overdrive_v=[0.1, 0.7], rx_delay_rise_s=[100e-12, 40e-12],
                                rx_delay_fall_s=[300e-12, 300e-12])
    front = FrontEnd(slice, BITS, seed=1)
    overdrive = slice.high_v - slice.vref_levels_v[33]
    rise = 100e-12 + (overdrive - 0.1) / 0.6 * (40e-12 - 100e-12)
    delay = front.taps["e"][0] - np.sort(front.pad)
    rising = front.taps["e"][1] == 1
    assert np.allclose(delay[rising], rise, atol=0.1e-12)
    assert np.allclose(delay[~rising], 300e-12, atol=0.1e-12)


def test_rx_offset_counts_once_through_the_delay_tables():
    slice = Slice.nominal()
    plain = FrontEnd(slice, BITS, seed=1)
    offset = FrontEnd(dataclasses.replace(slice, rx_offset_v=0.02), BITS, seed=1)
    assert offset.threshold_v == plain.threshold_v
    assert np.array_equal(offset.taps["e"][0], plain.taps["e"][0])
    # a table measured with the offset moves rising edges later and falling ones earlier, once
    tables = dataclasses.replace(slice, rx_offset_v=0.02, rx_delay_rise_s=[125e-12] * 3, rx_delay_fall_s=[115e-12] * 3)
    shift = FrontEnd(tables, BITS, seed=1).taps["e"][0] - plain.taps["e"][0]
    rising = plain.taps["e"][1] == 1
    assert np.allclose(shift[rising], 5e-12, atol=1e-15)
    assert np.allclose(shift[~rising], -5e-12, atol=1e-15)


def test_vref_moves_rising_crossings_later():
    slice = Slice.nominal()
    plain = FrontEnd(slice, BITS, seed=1)
    levels = [level + 0.2 for level in slice.vref_levels_v]
    high = FrontEnd(dataclasses.replace(slice, vref_code=33, vref_levels_v=levels), BITS, seed=1)
    assert high.threshold_v == pytest.approx(plain.threshold_v + 0.2)
    shift = high.pad - plain.pad
    assert np.all(shift[plain.rising] > 5e-12)
    assert np.all(shift[~plain.rising] < -5e-12)


def test_cell_delays_at_their_trims():
    slice = dataclasses.replace(Slice.nominal(), trim_a=3, trim_b=0, delay_b_fall_s=[90e-12, 0.25 * UI, 0.3 * UI, 0.35 * UI])
    front = FrontEnd(slice, BITS, seed=1)
    rising = front.taps["c"][1] == 1
    assert np.allclose(front.taps["c"][0] - front.taps["e"][0], 0.35 * UI)
    gap = front.taps["l"][0] - front.taps["c"][0]
    assert np.allclose(gap[rising], 0.2 * UI) and np.allclose(gap[~rising], 90e-12)


def test_drift_and_sinusoidal_jitter_move_edges_later():
    slice = Slice.nominal()
    plain = FrontEnd(slice, BITS, seed=1)
    edges = np.flatnonzero(np.diff(BITS)) + 1
    drift = FrontEnd(slice, BITS, seed=1, drift_ui_per_bit=0.01)
    assert np.allclose(drift.pad - plain.pad, 0.01 * UI * edges)
    frequency = 1 / (4 * len(BITS) * UI)
    wobble = FrontEnd(slice, BITS, seed=1, sj_uipp=0.4, sj_hz=frequency)
    assert np.allclose(wobble.pad - plain.pad, 0.2 * UI * np.sin(2 * np.pi * frequency * edges * UI))


def test_random_jitter_is_seeded_and_sized():
    bits = link.prbs7(20000)
    slice = Slice.nominal()
    plain = FrontEnd(slice, bits, seed=1)
    first = FrontEnd(slice, bits, seed=7, rj_ui=0.02)
    again = FrontEnd(slice, bits, seed=7, rj_ui=0.02)
    assert np.array_equal(first.pad, again.pad)
    assert np.std(first.pad - plain.pad) == pytest.approx(0.02 * UI, rel=0.05)


def test_window_index_follows_the_drift():
    slice = Slice.nominal()
    front = FrontEnd(slice, BITS, seed=1, drift_ui_per_bit=0.01)
    for n in (4, 40, 80):
        time = front.latency + (n + 0.5 + 0.01 * n) * UI
        assert front.index(time) == n
        assert front.state("c", time) == BITS[n]


def test_running_past_the_bits_fails():
    front = FrontEnd(Slice.nominal(), BITS[:20], seed=1)
    with pytest.raises(IndexError):
        for _ in range(20):
            front.period(0)


@pytest.mark.parametrize("bits", [[0, 1, 2, 1], [[0, 1], [1, 0]], [1]])
def test_bad_bits_fail(bits):
    with pytest.raises(ValueError):
        FrontEnd(Slice.nominal(), np.array(bits), seed=1)


@pytest.mark.parametrize("depth", [None, 1, 3])
def test_parameters_round_trip(tmp_path, depth):
    slice = dataclasses.replace(Slice.nominal(), vref_code=30, odt_code=73, depth=depth)
    slice.to_json(tmp_path / "slice.json")
    assert Slice.from_json(tmp_path / "slice.json") == slice


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        Slice.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("ck_s"), "lacks ck_s"),
    (lambda data: data.update(ck_s=data["ck_s"][:15]), "15 entries"),
    (lambda data: data.update(rx_offset_v="0.01"), "rx_offset_v"),
    (lambda data: data.update(vref_levels_v=data["vref_levels_v"][::-1]), "rise"),
    (lambda data: data.update(trim_a=4), "trim_a"),
    (lambda data: data.pop("depth"), "lacks depth"),
    (lambda data: data.update(depth=0), "depth is 0"),
    (lambda data: data.update(depth=4), "depth is 4"),
    (lambda data: data.update(depth=2.0), "depth is 2.0"),
    (lambda data: data.update(depth=True), "depth is True"),
    (lambda data: data.update(pulse_pad_v=[float("nan")] * len(data["pulse_pad_v"])), "finite"),
    (lambda data: data.update(extra=1), "unknown"),
])
def test_garbled_parameters_fail(tmp_path, change, message):
    Slice.nominal().to_json(tmp_path / "slice.json")
    data = json.loads((tmp_path / "slice.json").read_text())
    change(data)
    (tmp_path / "slice.json").write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=message):
        Slice.from_json(tmp_path / "slice.json")


def test_unparsed_parameter_file_fails(tmp_path):
    (tmp_path / "slice.json").write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(ParameterError, match="not JSON"):
        Slice.from_json(tmp_path / "slice.json")


@pytest.mark.parametrize("rise, fall", [(100e-12, 150e-12), (150e-12, 100e-12)])
def test_rx_duty_error_narrows_the_tap_c_eye(rise, fall):
    slice = dataclasses.replace(Slice.nominal(), rx_delay_rise_s=[rise] * 3, rx_delay_fall_s=[fall] * 3)
    front = FrontEnd(slice, BITS, seed=1)
    assert front.tap_c_width_ui == pytest.approx(1 - 50e-12 / UI, abs=0.002)


def test_decisions_match_the_superposed_pulses_with_isi():
    time, voltage = pda.read_pulse(CASES / "pulse_post.txt")
    slice = dataclasses.replace(Slice.nominal(), pulse_time_s=list(time), pulse_pad_v=list(voltage), low_v=0.6,
                                high_v=1.35, vref_levels_v=[0.5 + 0.01 * code for code in range(64)])
    bits = link.prbs7(300)
    front = FrontEnd(slice, bits, seed=1)
    delay = 120e-12 + 0.25 * UI
    samples = 2e-9 + np.random.default_rng(5).uniform(0, 280 * UI, 2000)
    level = np.full(len(samples), 0.6)
    for index, bit in enumerate(bits):
        level += bit * np.interp(samples - delay - index * UI, time, voltage - 0.6, left=0, right=0)
    clear = np.abs(level - front.threshold_v) > 1e-4
    assert clear.sum() > 1900
    assert list(front.sample("c", samples)[clear]) == list((level > front.threshold_v)[clear].astype(int))
