import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import channel_pulse, channels

CASES = ROOT / "tests" / "cases" / "channel"


def flat_pulse(name):
    frequency, s21 = channels.read_s21(CASES / "s21_flat_delay.txt")
    time, source, response = channels.read_pulse(CASES / name)
    grid, expected = channels.pulse_from_s21(frequency, s21, time, source)
    return grid, expected, time, response


def test_pole_loss():
    frequency, s21 = channels.read_s21(CASES / "s21_pole.txt")
    assert channels.loss_db(frequency, s21, 1e9) == pytest.approx(3.0103, abs=1e-3)
    assert channels.loss_db(frequency, s21, 800e6) == pytest.approx(2.1484, abs=1e-3)
    assert channels.loss_db(frequency, s21, 850e6) == pytest.approx(2.3610, abs=0.01)


def test_flat_loss():
    frequency, s21 = channels.read_s21(CASES / "s21_flat_delay.txt")
    for at in (100e6, 800e6, 3.05e9):
        assert channels.loss_db(frequency, s21, at) == pytest.approx(6.0206, abs=1e-3)


def test_loss_outside_sweep():
    frequency, s21 = channels.read_s21(CASES / "s21_pole.txt")
    with pytest.raises(channels.ChannelDataError, match="outside the sweep"):
        channels.loss_db(frequency, s21, 25e9)


def test_flat_pulse_is_delayed_quarter():
    grid, expected, _, _ = flat_pulse("pulse_flat_delay.txt")
    before, inside, after = np.interp([0.85e-9, 1.35e-9, 1.9e-9], grid, expected)
    assert inside == pytest.approx(0.25, abs=0.005)
    assert abs(before) < 0.005
    assert abs(after) < 0.005


def test_matching_pulse_passes():
    assert channels.pulse_error_pct(*flat_pulse("pulse_flat_delay.txt")) < 5


@pytest.mark.parametrize("name, error", [("pulse_double.txt", 100), ("pulse_half.txt", 50)])
def test_wrong_gain_is_caught(name, error):
    assert channels.pulse_error_pct(*flat_pulse(name)) == pytest.approx(error, abs=5)


def test_late_transient_is_caught():
    grid, expected, time, response = flat_pulse("pulse_flat_delay.txt")
    assert channels.pulse_error_pct(grid, expected, time + 100e-12, response) > 40


def test_sweep_must_start_at_zero():
    frequency, s21 = channels.read_s21(CASES / "s21_flat_delay.txt")
    time, source, _ = channels.read_pulse(CASES / "pulse_flat_delay.txt")
    with pytest.raises(channels.ChannelDataError, match="0 Hz"):
        channels.pulse_from_s21(frequency[1:], s21[1:], time, source)


def test_garbled_files_fail():
    with pytest.raises(channels.ChannelDataError, match="s21_garbled.txt is not a numeric table"):
        channels.read_s21(CASES / "s21_garbled.txt")
    with pytest.raises(channels.ChannelDataError, match="pulse_garbled.txt is not a numeric table"):
        channels.read_pulse(CASES / "pulse_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(channels.ChannelDataError, match="absent.txt is missing"):
        channels.read_s21(CASES / "absent.txt")


def test_post_script(tmp_path, monkeypatch, capsys):
    for name in ("short", "long"):
        shutil.copy(CASES / "s21_flat_delay.txt", tmp_path / f"s21_{name}.txt")
        shutil.copy(CASES / "pulse_flat_delay.txt", tmp_path / f"pulse_{name}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert channel_pulse.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pulse_error_short_pct", "pulse_error_long_pct"]
    assert all(float(line.split(" = ")[1]) < 5 for line in lines)

    (tmp_path / "pulse_long.txt").unlink()
    assert channel_pulse.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "pulse_long.txt is missing" in captured.err
