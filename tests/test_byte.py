import numpy as np
import pytest

from bench import byte, spice
from model import link

UI = link.UI


def square(bits, low=0.6, high=1.2, offset=0.0, step=2e-12, edge=20e-12):
    """A pad wave of one level a bit, each change a linear ramp of `edge` centred offset after its boundary."""
    time = np.arange(-UI, (len(bits) + 1) * UI, step)
    level = np.full_like(time, high if bits[0] else low)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * UI + offset
            ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
            start, end = (low, high) if bits[index] else (high, low)
            level = np.where(time >= centre - edge / 2, start + (end - start) * ramp, level)
    return time, level


BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0]


def test_patterns_shift_copy_and_invert():
    count = 40
    phases = byte.pattern("phases", count)
    assert len(phases) == 8 and all(len(row) == count for row in phases)
    assert list(phases[3][:count - 16]) == list(phases[2][16:count])
    together = byte.pattern("in_phase", count)
    assert all(list(row) == list(together[0]) for row in together)
    half = byte.pattern("half_inverted", count)
    assert all(list(half[k]) == list(half[0]) for k in range(4))
    assert all(list(half[k]) == list(1 - np.asarray(half[0])) for k in range(4, 8))


def test_unknown_pattern_fails():
    with pytest.raises(link.MeasureError):
        byte.pattern("walking_one", 40)


@pytest.mark.parametrize("offset, phase", [(0.3 * UI, 0.8 * UI), (0.9 * UI, 0.4 * UI)])
def test_bit_centres_half_a_ui_after_the_crossings(offset, phase):
    time, pad = square(BITS, offset=offset)
    centres, bits = byte.bit_centres(time, pad, 0.9, 2 * UI, 18 * UI)
    assert np.allclose((centres - 2 * UI) % UI, phase, atol=1e-13)
    sent = [BITS[int(np.floor((moment - offset) / UI))] for moment in centres]
    assert list(bits) == sent


def test_bit_centres_of_a_flat_pad_fail():
    time = np.linspace(0, 20 * UI, 1000)
    with pytest.raises(link.MeasureError):
        byte.bit_centres(time, np.full_like(time, 1.2), 0.9, 2 * UI, 18 * UI)


def test_shift_is_ones_minus_zeros():
    time = np.linspace(0, 10 * UI, 2001)
    centres = (np.arange(10) + 0.5) * UI
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 0])
    wave = 1.0 + 0.002 * np.interp(time, centres, bits)
    assert byte.shift(time, wave, centres, bits) == pytest.approx(0.002, abs=1e-9)
    assert byte.shift(time, 2.0 - wave, centres, bits) == pytest.approx(-0.002, abs=1e-9)


def test_shift_needs_both_bits():
    time = np.linspace(0, 10 * UI, 2001)
    centres = (np.arange(10) + 0.5) * UI
    with pytest.raises(link.MeasureError):
        byte.shift(time, np.ones_like(time), centres, np.ones(10, dtype=int))


def test_disturbance_from_the_mean_at_the_centres():
    time = np.linspace(0, 4 * UI, 801)
    centres = (np.arange(4) + 0.5) * UI
    wave = np.interp(time, centres, [1.0, 1.0, 1.0, 1.01])
    # mean 1.0025, so the largest deviation is 7.5 mV, not the 10 mV peak to peak
    assert byte.disturbance(time, wave, centres) == pytest.approx(0.0075, abs=1e-9)


def test_disturbance_of_a_garbled_wave_fails():
    time = np.linspace(0, 4 * UI, 801)
    wave = np.ones_like(time)
    wave[300] = np.nan
    with pytest.raises(link.MeasureError):
        byte.disturbance(time, wave, (np.arange(4) + 0.5) * UI)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": -3.0, "c": 2.0}, {"c": 2.0, "b": -3.0, "a": 1.0}])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert byte.worst(values) == ("b", -3.0)


def test_worst_of_nothing_fails():
    with pytest.raises(link.MeasureError):
        byte.worst({})


@pytest.mark.parametrize("rise, fall, duty", [(300e-12, 310e-12, 0.016), (310e-12, 300e-12, -0.016)])
def test_duty_error_falling_less_rising(rise, fall, duty):
    time, pad = square(BITS)
    times, senses = link.crossings(time, pad, 0.9)
    out = np.zeros_like(time)
    for moment, sense in zip(times, senses):
        centre = moment + (rise if sense > 0 else fall)
        ramp = np.clip((time - centre) / 10e-12 + 0.5, 0, 1)
        out = np.where(time >= centre - 5e-12, 1.8 * (ramp if sense > 0 else 1 - ramp), out)
    found = byte.duty_error_ui(time, pad, np.full_like(time, 0.9), out, 0.9, 1 * UI, 19 * UI)
    assert found == pytest.approx(duty, abs=1e-4)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "byte_phases.txt"
    np.savetxt(path, np.column_stack([np.linspace(0, 1e-9, 5)] * 4))
    with pytest.raises(spice.SimulationError):
        spice.wrdata(path, len(byte.saves()))


def test_figures_without_a_wave_fail():
    time, pad = square(BITS)
    waves = {name: np.full_like(time, 0.9) for name in byte.saves() if name != "v(xbyte.nbias)"}
    for k in range(8):
        waves[f"v(pad{k})"] = pad
    with pytest.raises(KeyError):
        byte.figures(time, waves, 1.8, 2 * UI, 18 * UI)
