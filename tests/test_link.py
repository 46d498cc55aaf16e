import pathlib

import numpy as np
import pytest

from model import link

CASES = pathlib.Path(__file__).parent / "cases" / "link"
START = 1e-9
STOP = START + 150 * link.UI


def eye_of(name, level=1.2):
    time, voltage = link.read_waveform(CASES / name)
    return link.eye(time, voltage, level, START + 8 * link.UI, STOP, origin=START)


def test_prbs7_recurrence_and_balance():
    bits = link.prbs7(300)
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 300))
    assert bits[:127].sum() == 64
    assert (bits[:127] == bits[127:254]).all()
    assert not (bits[:127] == np.roll(bits[:127], 1)).all()


def test_compare_counts_flipped_bits_by_parity():
    sent = link.prbs7(127 + 300)[40:340]
    parity = np.arange(300) % 2
    received = sent.copy()
    for index in (10, 11, 13):
        received[index] ^= 1
    result = link.compare(received, parity)
    assert (result["errors"], result["errors_even"], result["errors_odd"], result["bits"]) == (3, 1, 2, 300)
    assert result["offset"] == 40


def test_compare_swapped_parity_moves_the_count():
    sent = link.prbs7(300)
    received = sent.copy()
    received[[4, 6]] ^= 1
    assert link.compare(received, np.arange(300) % 2)["errors_even"] == 2
    assert link.compare(received, 1 - np.arange(300) % 2)["errors_odd"] == 2


def test_compare_settling_bits_are_skipped():
    received = link.prbs7(300)
    received[:5] ^= 1
    assert link.compare(received, np.zeros(300, dtype=int), settle=5) == {
        "errors": 0, "bits": 295, "errors_even": 0, "errors_odd": 0, "offset": 5}


def test_compare_inverted_stream_is_all_wrong():
    received = 1 - link.prbs7(254)
    assert link.compare(received, np.zeros(254, dtype=int))["errors"] > 100


@pytest.mark.parametrize("received, parity", [
    ([0, 1, 2] * 60, [0, 1, 0] * 60),
    ([0, 1] * 20, [0, 1] * 20),
    ([0, 1] * 100, [0, 1] * 99),
])
def test_compare_rejects_bad_input(received, parity):
    with pytest.raises(link.MeasureError):
        link.compare(np.array(received), np.array(parity))


def test_crossings_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found, sense = link.crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert np.allclose(found, [0.25, 2.75])
    assert list(sense) == [1, -1]


def test_crossing_spread_wraps_either_order():
    for phases in ([0.95, 0.02], [0.02, 0.95]):
        spread, middle = link.crossing_spread(phases)
        assert spread == pytest.approx(0.07)
        assert middle == pytest.approx(0.985)


def test_eye_clean():
    result = eye_of("eye_clean.txt")
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert result["height_v"] == pytest.approx(1.2, abs=1e-6)


def test_eye_jitter_narrows_width_only():
    result = eye_of("eye_jitter.txt")
    assert result["width_ui"] == pytest.approx(1 - 50e-12 / link.UI, abs=1e-6)
    assert result["height_v"] == pytest.approx(1.2, abs=1e-6)
    assert (result["centre_s"] - START) % link.UI == pytest.approx(link.UI / 2 + 5e-12, abs=1e-13)


def test_eye_isi_lowers_height():
    result = eye_of("eye_isi.txt")
    assert result["middle_v"] == pytest.approx(1.2, abs=1e-6)
    # an edge from a full level to a short one crosses 1.2 V 4.5 ps late
    assert result["width_ui"] == pytest.approx(1 - (100e-12 * 0.6 / 1.1 - 50e-12) / link.UI, abs=1e-6)
    assert result["height_v"] == pytest.approx(1.0, abs=1e-6)


def test_eye_closed_gives_negative_height():
    time, voltage = link.read_waveform(CASES / "eye_isi.txt")
    # ones after an edge pushed below the level to 1.1 V
    closed = np.interp(voltage, [0.6, 0.7, 1.7, 1.8], [0.6, 0.7, 1.1, 1.8])
    result = link.eye(time, closed, 1.2, START + 8 * link.UI, STOP, origin=START)
    assert result["height_v"] == pytest.approx(-0.2, abs=1e-6)
    assert result["errors"] > 0


@pytest.mark.parametrize("level", [1.0, 1.4])
def test_eye_height_is_centred_on_the_level(level):
    time, voltage = link.read_waveform(CASES / "eye_clean.txt")
    result = link.eye(time, voltage, level, START + 8 * link.UI, STOP, origin=START)
    assert result["height_v"] == pytest.approx(0.8, abs=1e-6)
    assert result["middle_v"] == pytest.approx(1.2, abs=1e-6)


def test_eye_level_outside_the_swing_fails():
    with pytest.raises(link.MeasureError):
        eye_of("eye_clean.txt", level=2.5)


def test_garbled_and_missing_waveforms_fail():
    with pytest.raises(link.MeasureError, match="garbled"):
        link.read_waveform(CASES / "eye_garbled.txt")
    with pytest.raises(link.MeasureError, match="missing"):
        link.read_waveform(CASES / "no_such_file.txt")
