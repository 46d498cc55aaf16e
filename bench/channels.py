"""Channel loss and pulse checks on ngspice wrdata files."""

import pathlib

import numpy as np


class ChannelDataError(ValueError):
    pass


def _table(path, columns):
    path = pathlib.Path(path)
    if not path.exists():
        raise ChannelDataError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelDataError(f"{path} is not a numeric table: {str(error).split(';')[0]}") from None
    if data.shape[1] != columns or len(data) < 2:
        raise ChannelDataError(f"{path} has {data.shape[1]} columns and {len(data)} rows, expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ChannelDataError(f"{path} has a first column that does not rise")
    return data


def read_s21(path):
    """Frequency and complex S21 from a wrdata file of one complex vector."""
    data = _table(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_pulse(path):
    """Time, source and response from a wrdata file of two transient vectors."""
    data = _table(path, 4)
    if not np.allclose(data[:, 0], data[:, 2], rtol=0, atol=1e-18):
        raise ChannelDataError(f"{path} has two time columns that differ")
    return data[:, 0], data[:, 1], data[:, 3]


def loss_db(frequency, s21, at):
    """Insertion loss in dB at one frequency, interpolated in dB."""
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelDataError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return -float(np.interp(at, frequency, 20 * np.log10(np.abs(s21))))


def pulse_from_s21(frequency, s21, time, source, step=5e-12):
    """Load voltage for a source behind a matched port, from S21 by FFT.

    source is the open-circuit voltage of the port, so the incident wave is half of it. The sweep must
    start at 0 Hz on an even grid; its spacing sets the FFT period, and S21 is taken as zero above the sweep.
    """
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise ChannelDataError("the S21 sweep must start at 0 Hz with an even spacing")
    period = 1 / spacing
    if time[-1] - time[0] > period:
        raise ChannelDataError(f"the pulse record is longer than the FFT period of {period:g} s")
    peak = np.max(np.abs(source))
    if peak == 0:
        raise ChannelDataError("the source pulse is flat")

    # the FFT wraps, so a source that ends away from zero would leak into the start
    if abs(source[-1]) > 1e-3 * peak or abs(source[0]) > 1e-3 * peak:
        raise ChannelDataError("the source pulse does not start and end at zero")

    count = int(round(period / step))
    grid = time[0] + np.arange(count) * step
    drive = np.interp(grid, time, source, right=0.0)
    bins = np.fft.rfftfreq(count, step)
    gain = np.interp(bins, frequency, s21.real, right=0.0) + 1j * np.interp(bins, frequency, s21.imag, right=0.0)
    return grid, 0.5 * np.fft.irfft(np.fft.rfft(drive) * gain, count)


def pulse_error_pct(grid, expected, time, response):
    """Largest difference of the transient pulse from the FFT pulse, in percent of the FFT pulse peak."""
    peak = np.max(np.abs(expected))
    if peak == 0:
        raise ChannelDataError("the FFT pulse is flat")
    inside = (grid >= time[0]) & (grid <= time[-1])
    measured = np.interp(grid[inside], time, response)
    return 100 * float(np.max(np.abs(measured - expected[inside]))) / peak
