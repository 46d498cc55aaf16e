import dataclasses
import pathlib

import numpy as np
import pytest

from model import link, pda
from model.params import ParameterError, Slice

CASES = pathlib.Path(__file__).parent / "cases" / "model"
UI = 625e-12
LOW = 0.6
HIGH = 1.1
SCAN = 2 / pda.PHASES


def pulse_eye(name, **options):
    time, voltage = pda.read_pulse(CASES / name)
    return pda.eye(time, voltage, LOW, HIGH, UI, **options)


def test_single_tap_pulse_has_the_full_eye():
    eye = pulse_eye("pulse_single.txt")
    assert eye.height_v == pytest.approx(0.5, abs=1e-3)
    assert eye.width_ui == pytest.approx(1.0, abs=SCAN)
    assert eye.target_v == pytest.approx(0.85)
    assert 1e-9 + 0.1 * UI < eye.centre_s < 1e-9 + 1.1 * UI


def test_post_cursor_closes_height_and_width():
    eye = pulse_eye("pulse_post.txt")
    assert eye.target_v == pytest.approx(0.975)
    assert eye.height_v == pytest.approx(0.25, abs=1e-3)
    assert eye.width_ui == pytest.approx(0.8, abs=SCAN)
    assert eye.centre_s == pytest.approx(1e-9 + UI, abs=SCAN * UI)


@pytest.mark.parametrize("name", ["pulse_pre_up.txt", "pulse_post_up.txt"])
def test_worst_pattern_with_cursors_of_either_sign_in_either_order(name):
    eye = pulse_eye(name)
    assert eye.height_v == pytest.approx(0.35, abs=1e-3)
    assert eye.target_v == pytest.approx(0.6 + (0.5 - 0.05 + 0.1) / 2)


def test_vref_code_at_the_vertical_centre():
    levels = [0.5 + 0.01 * code for code in range(64)]
    eye = pulse_eye("pulse_post.txt", levels=levels)
    assert eye.vref_code in (47, 48)
    assert eye.vref_v == pytest.approx(levels[eye.vref_code])
    assert eye.height_v == pytest.approx(0.25 - 2 * abs(eye.vref_v - 0.975), abs=1e-3)


def test_forced_vref_off_centre_narrows_the_eye():
    eye = pulse_eye("pulse_post.txt", vref=1.0)
    assert eye.height_v == pytest.approx(0.2, abs=1e-3)
    # left edge where both 0.5 t / r and 0.75 - 0.5 t / r clear 1.0 V and 0.6 V by 0.4, right edge by the post-cursor
    left = 0.8 * 0.4 / 0.5
    right = 1 + 0.8 * (0.5 - 0.4) / 0.25
    assert eye.width_ui == pytest.approx(right - left, abs=SCAN)


def test_closed_eye_reads_zero_width():
    time, voltage = pda.read_pulse(CASES / "pulse_post.txt")
    eye = pda.eye(time, voltage, LOW, HIGH, UI, vref=0.7)
    assert eye.width_ui == 0.0
    # worst zero 0.85 V against a 0.7 V threshold
    assert eye.height_v == pytest.approx(2 * (0.7 - 0.85), abs=1e-3)


def test_missing_pulse_file_fails():
    with pytest.raises(link.MeasureError, match="missing"):
        pda.read_pulse(CASES / "pulse_none.txt")


def test_garbled_pulse_file_fails():
    with pytest.raises(link.MeasureError, match="garbled"):
        pda.read_pulse(CASES / "pulse_garbled.txt")


def test_unsettled_pulse_fails():
    time, voltage = pda.read_pulse(CASES / "pulse_single.txt")
    with pytest.raises(link.MeasureError, match="not settled"):
        pda.eye(time[:4], voltage[:4], LOW, HIGH, UI)


def test_nominal_slice_eye():
    eye = pda.slice_eye(Slice.nominal())
    assert eye.vref_code == 33
    assert eye.width_ui == pytest.approx(1.0, abs=SCAN)
    slice = Slice.nominal()
    assert eye.height_v == pytest.approx(2 * min(slice.high_v - eye.vref_v, eye.vref_v - slice.low_v), abs=1e-4)


def test_slice_eye_at_its_own_code():
    slice = dataclasses.replace(Slice.nominal(), vref_code=20)
    eye = pda.slice_eye(slice)
    assert eye.vref_code == 20
    assert eye.height_v == pytest.approx(2 * (slice.vref_levels_v[20] - slice.low_v), abs=1e-4)
    assert np.isfinite(eye.width_ui) and eye.width_ui < 1.0


def test_single_pole_slice_eye():
    # a 520 ps pole closes the one-bit pulse's eye to about 0.7 UI
    eye = pda.slice_eye(Slice.single_pole(520e-12))
    assert 0.65 < eye.width_ui < 0.75
    assert 0.35 < eye.height_v < 0.45
    with pytest.raises(ParameterError, match="positive"):
        Slice.single_pole(0.0)


def tailed_pulse(end_v, start_v=0.0):
    """A one-bit pulse of 1.12 V over a 0.6 V low level whose tail decays a quarter each UI and is cut
    where it reaches end_v; start_v lifts the first point."""
    time = np.arange(-2, 21, 0.25) * UI
    peak = 1.12 * np.clip(time / (0.5 * UI), 0, 1) * (time < UI)
    tail = np.where(time >= UI, 0.5 * 0.75 ** ((time - UI) / UI), 0.0)
    excess = np.maximum(peak, tail)
    excess = excess * (end_v / excess[-1]) ** ((time - UI).clip(0) / (time[-1] - UI))
    excess[0] += start_v
    return time, 0.6 + excess


def test_truncated_tail_fails_the_settling_check():
    # 56 mV of a 1.12 V swing is 5 % of it
    time, voltage = tailed_pulse(0.056)
    with pytest.raises(link.MeasureError, match="ends 56.0 mV"):
        pda.check_pulse(time, voltage, 0.6, 1.72)


def test_pulse_that_starts_unsettled_fails():
    time, voltage = tailed_pulse(0.0004, start_v=0.056)
    with pytest.raises(link.MeasureError, match="starts 56.0 mV"):
        pda.check_pulse(time, voltage, 0.6, 1.72)


@pytest.mark.parametrize("end_v, settled", [(0.0005, True), (0.0011, True), (0.0012, False), (0.003, False)])
def test_settling_limit_is_a_thousandth_of_the_swing(end_v, settled):
    # the blocks bench's pulses end 0.44 to 0.47 mV from their low level at tt, ss and ff
    time, voltage = tailed_pulse(end_v)
    if settled:
        pda.check_pulse(time, voltage, 0.6, 1.72)
    else:
        with pytest.raises(link.MeasureError, match="not settled"):
            pda.check_pulse(time, voltage, 0.6, 1.72)
