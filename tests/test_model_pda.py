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


# the long-tail case: 0.3 V main cursor, 20 mV at 1 to 6 UI, 10 mV at 7 to 10 UI, all on 0.2 UI ramps
TAIL_LAUNCH = 1e-9
ORIGIN = 2e-9
SENT = link.prbs7(323)
WINDOW = (ORIGIN + 32 * UI, ORIGIN + 323 * UI)
TAIL_CURSORS = [0.3] + [0.02] * 6 + [0.01] * 4


def sent_eye(name, vref, bits=SENT, window=WINDOW, launch=TAIL_LAUNCH):
    time, voltage = pda.read_pulse(CASES / name)
    return pda.sent_eye(time, voltage, LOW, HIGH, UI, launch, bits, ORIGIN, *window, vref)


def ramp_width(bits, cursors, vref, ramp=0.2, first=32):
    """Width from the bit levels joined by straight ramps, independent of the superposition."""
    level = [LOW + sum(cursors[k] * bits[n - k] for k in range(len(cursors)) if n >= k) for n in range(len(bits))]
    fractions = [(vref - level[n - 1]) / (level[n] - level[n - 1]) for n in range(first + 1, len(bits))
                 if (level[n - 1] - vref) * (level[n] - vref) < 0]
    return 1 - ramp * (max(fractions) - min(fractions))


def test_single_tap_over_prbs7_is_a_clean_eye():
    found = sent_eye("pulse_single.txt", 0.85)
    assert found["height_v"] == pytest.approx(0.5, abs=1e-6)
    assert found["width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert found["samples"] == 291
    assert found["errors"] == 0


def test_long_tail_over_prbs7_against_the_worst_case():
    # Worst case: a one after ten zeros stays at 0.9 V and a zero after ten ones reaches 0.76 V, so
    # 2 x 0.07 V about 0.83 V. PRBS7 runs hold at most seven ones and six zeros, and its highest zero
    # follows 0 1 0 1111111 (0.12 + 0.01 + 0.01 V), its lowest one 0000 1 00000 (0.02 V).
    found = sent_eye("pulse_long_tail.txt", 0.83)
    worst = pulse_eye("pulse_long_tail.txt", vref=0.83)
    assert worst.height_v == pytest.approx(0.14, abs=1e-6)
    assert found["height_v"] == pytest.approx(0.18, abs=1e-6)
    assert found["middle_v"] == pytest.approx(0.83, abs=1e-6)
    assert found["height_v"] - worst.height_v == pytest.approx(0.04, abs=1e-6)

    # worst one 0.3 x and worst zero 0.16 + 0.28 x on the ramps clear 0.83 V from x = 0.767 to 1.25
    assert worst.width_ui == pytest.approx(1.05 - 0.2 * 0.23 / 0.3, abs=SCAN)
    assert found["width_ui"] == pytest.approx(ramp_width(SENT, TAIL_CURSORS, 0.83), abs=1e-3)
    assert found["width_ui"] == pytest.approx(1 - 0.2 * (0.7 - 5 / 14), abs=1e-3)
    assert found["width_ui"] > worst.width_ui + 0.03


@pytest.mark.parametrize("name, cursors, height", [
    ("pulse_long_tail_first_doubled.txt", [0.3, 0.04] + [0.02] * 5 + [0.01] * 4, 0.14),
    ("pulse_long_tail_tail_doubled.txt", [0.3] + [0.02] * 7 + [0.01] * 3, 0.16),
])
def test_a_doubled_cursor_shows_in_the_prbs7_eye(name, cursors, height):
    # both lift the highest zero (0 1 0 1111111) by the added cursor, and the lowest one keeps 0.92 V
    found = sent_eye(name, 0.83)
    assert found["height_v"] == pytest.approx(height, abs=1e-6)
    assert found["width_ui"] == pytest.approx(ramp_width(SENT, cursors, 0.83), abs=1e-3)
    assert found["width_ui"] < sent_eye("pulse_long_tail.txt", 0.83)["width_ui"] - 0.005


@pytest.mark.parametrize("vref, height", [(0.86, 0.12), (0.81, 0.14)])
def test_off_centre_vref_takes_the_nearer_level_either_way(vref, height):
    # lowest one 0.92 V, highest zero 0.74 V
    found = sent_eye("pulse_long_tail.txt", vref)
    assert found["height_v"] == pytest.approx(height, abs=1e-6)
    assert found["middle_v"] == pytest.approx(0.83, abs=1e-6)


def test_superposed_wave_holds_the_first_and_last_bits():
    time, voltage = pda.read_pulse(CASES / "pulse_single.txt")
    moments, wave = pda.superpose(time, voltage, LOW, UI, TAIL_LAUNCH, [1, 0, 1, 1], ORIGIN)
    level = np.interp(ORIGIN + UI * np.array([-5, 0.5, 1.5, 2.5, 3.5, 9]), moments, wave)
    assert level == pytest.approx([1.1, 1.1, 0.6, 1.1, 1.1, 1.1], abs=1e-9)


def test_sent_eye_of_garbled_bits_fails():
    bits = SENT.copy()
    bits[100] = 2
    with pytest.raises(link.MeasureError, match="0s and 1s"):
        sent_eye("pulse_long_tail.txt", 0.83, bits=bits)


def test_sent_eye_of_bits_that_are_not_prbs7_fails():
    bits = SENT.copy()
    bits[100] ^= 1
    with pytest.raises(link.MeasureError, match="not a stretch of PRBS7"):
        sent_eye("pulse_long_tail.txt", 0.83, bits=bits)


def test_sent_eye_of_too_few_bits_fails():
    with pytest.raises(link.MeasureError, match="PRBS7 period"):
        sent_eye("pulse_long_tail.txt", 0.83, bits=SENT[:100], window=(ORIGIN, ORIGIN + 100 * UI))


@pytest.mark.parametrize("window", [(ORIGIN - UI, ORIGIN + 200 * UI), (ORIGIN + 32 * UI, ORIGIN + 324 * UI),
                                    (ORIGIN + 200 * UI, ORIGIN + 100 * UI)])
def test_sent_eye_outside_the_sent_bits_fails(window):
    with pytest.raises(link.MeasureError, match="window"):
        sent_eye("pulse_long_tail.txt", 0.83, window=window)


def test_sent_eye_with_launch_outside_the_pulse_fails():
    with pytest.raises(link.MeasureError, match="launch"):
        sent_eye("pulse_long_tail.txt", 0.83, launch=20e-9)


def test_sent_eye_of_an_unsettled_pulse_fails():
    time, voltage = pda.read_pulse(CASES / "pulse_long_tail.txt")
    keep = time < 1.7e-9
    with pytest.raises(link.MeasureError, match="not settled"):
        pda.sent_eye(time[keep], voltage[keep], LOW, HIGH, UI, TAIL_LAUNCH, SENT, ORIGIN, *WINDOW, 0.83)


def test_sent_eye_of_a_pulse_with_a_gap_fails():
    time, voltage = pda.read_pulse(CASES / "pulse_long_tail.txt")
    voltage[5] = np.nan
    with pytest.raises(link.MeasureError, match="not finite"):
        pda.sent_eye(time, voltage, LOW, HIGH, UI, TAIL_LAUNCH, SENT, ORIGIN, *WINDOW, 0.83)


def test_slice_sent_eye_of_the_nominal_slice():
    slice = Slice.nominal()
    found = pda.slice_sent_eye(slice, SENT, ORIGIN, *WINDOW, (slice.low_v + slice.high_v) / 2)
    assert found["height_v"] == pytest.approx(slice.high_v - slice.low_v, abs=1e-4)
    assert found["width_ui"] == pytest.approx(1.0, abs=1e-3)

    # off centre, the raised-cosine edges cross 0.3 UI x (acos(1 - 2 y) / pi) into a rise and the mirror into a fall
    share = (1.2 - slice.low_v) / (slice.high_v - slice.low_v)
    spread = 0.3 * abs(1 - 2 * np.arccos(1 - 2 * share) / np.pi)
    found = pda.slice_sent_eye(slice, SENT, ORIGIN, *WINDOW, 1.2)
    assert found["height_v"] == pytest.approx(2 * (1.2 - slice.low_v), abs=1e-4)
    assert found["width_ui"] == pytest.approx(1 - spread, abs=1e-3)
