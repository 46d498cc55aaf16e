import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import rx, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "rx"
UI = rx.UI
VREF = 1.224


def waveform(edges, low, high, ramp=20e-12, stop=8e-9, step=1e-12):
    """Time axis and a signal that starts low and ramps between low and high at each edge time."""
    time = np.arange(0.0, stop, step)
    points, level = [(0.0, low)], low
    for edge in edges:
        other = high if level == low else low
        points += [(edge - ramp / 2, level), (edge + ramp / 2, other)]
        level = other
    points.append((stop, level))
    at, value = zip(*points)
    return time, np.interp(time, at, value)


def pad_and_out(rise_delay, fall_delay, pad_edges=(1e-9, 1.625e-9, 2.25e-9, 3.5e-9, 4.125e-9, 5e-9)):
    out_edges = [edge + (rise_delay if index % 2 == 0 else fall_delay) for index, edge in enumerate(pad_edges)]
    time, pad = waveform(pad_edges, VREF - 0.15, VREF + 0.15)
    _, out = waveform(out_edges, 0.0, 1.8)
    return time, pad, out


# offset

def test_offset_above_vref():
    assert rx.offset_mv(CASES / "trip_high.txt", 0.9) == pytest.approx(12.5, abs=0.1)


def test_offset_below_vref():
    assert rx.offset_mv(CASES / "trip_low.txt", 0.9) == pytest.approx(-7.5, abs=0.1)


def test_trip_point_on_falling_curve():
    sweep, (out, _) = rx.read_columns(CASES / "trip_high.txt", 2)
    rising = rx.trip_point(sweep, out, 0.9)
    falling = rx.trip_point(sweep, 1.8 - out, 0.9)
    assert falling == pytest.approx(rising, abs=1e-5)
    assert rising == pytest.approx(1.2365, abs=1e-4)


def test_curve_without_crossing_fails():
    with pytest.raises(spice.SimulationError, match="0 times"):
        rx.offset_mv(CASES / "stuck.txt", 0.9)


def test_curve_with_two_crossings_fails():
    x = np.linspace(0, 1, 11)
    y = np.array([0, 0, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    with pytest.raises(spice.SimulationError, match="3 times"):
        rx.trip_point(x, y, 0.9)


def test_garbled_sweep_fails():
    with pytest.raises(spice.SimulationError, match="garbled.txt"):
        rx.offset_mv(CASES / "garbled.txt", 0.9)


def test_missing_sweep_fails():
    with pytest.raises(spice.SimulationError, match="not written"):
        rx.offset_mv(CASES / "absent.txt", 0.9)


# edge delays and duty error

def test_edge_delays_from_case_file():
    t, (pad, out) = rx.read_columns(CASES / "edges.txt", 2)
    _, senses, delays = rx.edge_delays(t, pad, out, VREF, 0.9, 0.0, 2.6e-9, longest=0.5e-9)
    rising, falling = rx.rise_fall(senses, delays)
    assert rising.mean() == pytest.approx(40e-12, abs=0.5e-12)
    assert falling.mean() == pytest.approx(70e-12, abs=0.5e-12)


def test_case_file_window_with_one_sense_fails():
    t, (pad, out) = rx.read_columns(CASES / "edges.txt", 2)
    _, senses, delays = rx.edge_delays(t, pad, out, VREF, 0.9, 3.5e-9, 4e-9, longest=0.5e-9)
    with pytest.raises(spice.SimulationError, match="rising and one falling"):
        rx.rise_fall(senses, delays)


def test_falling_delay_twice_the_rising_one():
    time, pad, out = pad_and_out(40e-12, 80e-12)
    times, senses, delays = rx.edge_delays(time, pad, out, VREF, 0.9, 0.5e-9, 5.5e-9)
    rising, falling = rx.rise_fall(senses, delays)
    assert len(times) == 6
    assert rising == pytest.approx([40e-12] * 3, abs=0.2e-12)
    assert falling == pytest.approx([80e-12] * 3, abs=0.2e-12)
    assert rx.duty_error_ui(senses, delays) == pytest.approx(40e-12 / UI, abs=0.001)


def test_swapped_edges_flip_the_sign():
    time, pad, out = pad_and_out(80e-12, 40e-12)
    _, senses, delays = rx.edge_delays(time, pad, out, VREF, 0.9, 0.5e-9, 5.5e-9)
    assert rx.duty_error_ui(senses, delays) == pytest.approx(-40e-12 / UI, abs=0.001)


def test_delay_longer_than_a_bit_is_matched_in_order():
    time, pad, out = pad_and_out(700e-12, 760e-12)
    _, senses, delays = rx.edge_delays(time, pad, out, VREF, 0.9, 0.5e-9, 5.5e-9)
    rising, falling = rx.rise_fall(senses, delays)
    assert rising.mean() == pytest.approx(700e-12, abs=0.2e-12)
    assert falling.mean() == pytest.approx(760e-12, abs=0.2e-12)


def test_missing_output_edge_fails():
    time, pad, _ = pad_and_out(40e-12, 80e-12)
    _, out = waveform([1.04e-9, 1.705e-9, 2.29e-9, 3.58e-9], 0.0, 1.8)
    with pytest.raises(spice.SimulationError, match="6 pad crossings but 4 output crossings"):
        rx.edge_delays(time, pad, out, VREF, 0.9, 0.5e-9, 5.5e-9)


def test_output_glitch_fails():
    time, pad, out = pad_and_out(40e-12, 80e-12)
    _, glitch = waveform([3.8e-9, 3.9e-9], 0.0, 1.8)
    with pytest.raises(spice.SimulationError, match="output crossings"):
        rx.edge_delays(time, pad, np.maximum(out, glitch), VREF, 0.9, 0.5e-9, 5.5e-9)


def test_inverted_output_fails():
    time, pad, out = pad_and_out(40e-12, 80e-12)
    with pytest.raises(spice.SimulationError, match="opposite way"):
        rx.edge_delays(time, pad, 1.8 - out, VREF, 0.9, 0.5e-9, 5.5e-9)


def test_window_without_quiet_end_fails():
    time, pad, out = pad_and_out(40e-12, 80e-12)
    with pytest.raises(spice.SimulationError, match="not quiet"):
        rx.edge_delays(time, pad, out, VREF, 0.9, 0.5e-9, 2e-9)


def test_garbled_edge_file_fails():
    with pytest.raises(spice.SimulationError, match="garbled.txt"):
        rx.read_columns(CASES / "garbled.txt", 5)


def test_missing_edge_file_fails():
    with pytest.raises(spice.SimulationError, match="not written"):
        rx.read_columns(CASES / "absent.txt", 5)


# worse of the two patterns

def test_worse_keeps_the_sign_in_both_orders():
    assert rx.worse(0.01, -0.02) == -0.02
    assert rx.worse(-0.02, 0.01) == -0.02
    assert rx.worse(0.025, -0.004) == 0.025
    assert rx.worse(-0.004, 0.025) == 0.025


# delays against overdrive

def segments(rises, falls, drop=None):
    """Edge records of model_deck's layout: per overdrive a rise after RUN bits and a fall after 2 RUN bits."""
    times, senses, delays = [], [], []
    for index, (rise, fall) in enumerate(zip(rises, falls)):
        first = rx.START + 3 * rx.RUN * index * UI
        for offset, sense, delay in ((rx.RUN * UI, 1, rise), (2 * rx.RUN * UI, -1, fall)):
            if (index, sense) != drop:
                times.append(first + offset)
                senses.append(sense)
                delays.append(delay)
    return np.array(times), np.array(senses), np.array(delays)


def test_overdrive_delays_keep_order_and_sense():
    rises = [400e-12, 350e-12, 320e-12]
    falls = [800e-12, 700e-12, 640e-12]
    found = rx.overdrive_delays(*segments(rises, falls), count=3)
    assert found == (pytest.approx(rises), pytest.approx(falls))


def test_overdrive_segment_missing_an_edge_fails():
    with pytest.raises(spice.SimulationError, match="rising and one falling"):
        rx.overdrive_delays(*segments([400e-12, 350e-12], [800e-12, 700e-12], drop=(1, -1)), count=2)


def test_model_deck_edges_fall_where_overdrive_delays_looks():
    where = spice.Corner("tt", 1.8, 1.8, 27.0, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("."), "")
    text = rx.model_deck(where, VREF, 32)
    pwl = text.split("vpad pad_source 0 pwl(")[1].split(")")[0].split()
    time = np.array([float(value) for value in pwl[0::2]])
    level = np.array([float(value) for value in pwl[1::2]])
    edges, senses = rx.crossings(time, level, VREF)
    assert len(edges) == 2 * len(rx.OVERDRIVES)
    found = rx.overdrive_delays(edges, senses, np.arange(1, len(edges) + 1) * 1e-12)
    assert found[0] == pytest.approx([1e-12 + 2e-12 * k for k in range(len(rx.OVERDRIVES))])
    assert found[1] == pytest.approx([2e-12 + 2e-12 * k for k in range(len(rx.OVERDRIVES))])
    swing = [level[(time > edge) & (time < edge + UI / 2)].max() - VREF for edge in edges[senses > 0]]
    assert swing == pytest.approx(rx.OVERDRIVES)


def test_trained_code_is_the_level_nearest_the_pad_centre():
    where = spice.Corner("tt", 1.8, 1.8, 27.0, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("."), "")
    levels = [0.72 + 0.0157 * code for code in range(64)]
    # the pad swings about 0.68 x 1.8 = 1.224 V, between codes 32 (1.2224 V) and 33 (1.2381 V)
    assert rx.trained_code(where, levels) == 32
    assert rx.trained_code(where, [level - 0.01 for level in levels]) == 33


def test_trained_code_from_a_falling_table_fails():
    where = spice.Corner("tt", 1.8, 1.8, 27.0, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("."), "")
    levels = [0.72 + 0.0157 * code for code in range(64)]
    levels[40], levels[41] = levels[41], levels[40]
    with pytest.raises(spice.SimulationError):
        rx.trained_code(where, levels)


def test_deck_takes_vref_from_the_dac_through_the_filter():
    where = spice.Corner("tt", 1.8, 1.8, 27.0, pathlib.Path("h"), pathlib.Path("n"), pathlib.Path("."), "")
    text = rx.model_deck(where, VREF, 37)
    assert "xvref vref v0 v1 v2 v3 v4 v5 vddq 0 vref_dac" in text
    assert "xfilter vref nbias vref_rx nbias_rx 0 rx_filter" in text
    assert "xdq pad vref_rx 0 tap_e nbias_rx vamp 0 rx_amp" in text
    # 37 = 100101 in binary, bit 0 first
    assert [f"vc_v{bit} c_v{bit} 0 {1.8 if bit in (0, 2, 5) else 0}" in text for bit in range(6)] == [True] * 6
