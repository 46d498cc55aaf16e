import collections

import numpy as np

from model import codes, link

PHASES = 512
SETTLED = 0.001

Eye = collections.namedtuple("Eye", "height_v width_ui vref_v vref_code centre_s target_v")


def read_pulse(path):
    """A two-column pulse file of time and pad voltage."""
    return link.read_waveform(path, 2)


def cursors(time, pulse, low, ui, sample_times):
    """Pulse above the low level at sample_times + k UI, one row a sample time and one column a cursor k."""
    time = np.asarray(time, dtype=float)
    excess = np.asarray(pulse, dtype=float) - low
    span = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    shifts = np.arange(-span, span + 1) * ui
    grid = np.asarray(sample_times, dtype=float)[:, None] + shifts[None, :]
    return np.interp(grid, time, excess, left=0.0, right=0.0), int(span)


def check_pulse(time, pulse, low, high):
    time = np.asarray(time, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or len(time) < 4:
        raise link.MeasureError("pulse time and voltage must be equal-length 1-d arrays of at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise link.MeasureError("pulse holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise link.MeasureError("pulse time must rise strictly")
    swing = high - low
    if swing <= 0:
        raise link.MeasureError(f"high level {high} V is not above low level {low} V")
    # the cursors beyond the record are taken as zero, so the record must start and end settled
    for where, value in (("starts", pulse[0]), ("ends", pulse[-1])):
        if abs(value - low) > SETTLED * swing:
            raise link.MeasureError(f"pulse {where} {(value - low) * 1e3:.1f} mV from the low level, not settled")
    if pulse.max() - low < 0.1 * swing:
        raise link.MeasureError("pulse never rises above a tenth of the swing")
    return time, pulse


def worst_levels(time, pulse, low, ui, sample_times):
    """Worst-case one and zero at each sample time, by peak distortion: the main cursor with every
    harmful other cursor added, against every helpful one."""
    matrix, span = cursors(time, pulse, low, ui, sample_times)
    main = matrix[:, span]
    others = np.delete(matrix, span, axis=1)
    one = low + main + np.minimum(others, 0).sum(axis=1)
    zero = low + np.maximum(others, 0).sum(axis=1)
    return one, zero


def eye(time, pulse, low, high, ui, levels=None, vref=None):
    """Peak-distortion eye of a one-bit pulse at the pad.

    The sampling time is scanned over two UI around the pulse peak. Vref is the level at the vertical
    centre of the tallest opening, taken to the nearest DAC code when levels are given, or vref when
    it is forced. The width is the run of sampling times around the tallest opening at which the worst
    one lies above Vref and the worst zero below it. The height is twice the smaller margin to Vref at
    the middle of that run, as the lane measures its eye.
    """
    time, pulse = check_pulse(time, pulse, low, high)
    peak = time[int(np.argmax(pulse))]
    step = ui / PHASES
    samples = peak - ui + step * np.arange(2 * PHASES)
    one, zero = worst_levels(time, pulse, low, ui, samples)

    tallest = int(np.argmax(one - zero))
    target = float((one[tallest] + zero[tallest]) / 2)
    code = None
    if vref is None:
        if levels is None:
            vref = target
        else:
            code = codes.vref_code(levels, target)
            vref = float(levels[code])

    clear = (one > vref) & (zero < vref)
    if not clear[tallest]:
        closed = 2 * min(one[tallest] - vref, vref - zero[tallest])
        return Eye(float(closed), 0.0, vref, code, float(samples[tallest]), target)
    first = tallest
    while first > 0 and clear[first - 1]:
        first -= 1
    last = tallest
    while last < len(samples) - 1 and clear[last + 1]:
        last += 1
    if first == 0 or last == len(samples) - 1:
        raise link.MeasureError("eye open over the whole two-UI scan: the pulse is not one bit")
    centre = (first + last) // 2
    if (last - first) % 2:
        middle = 0.5 * (samples[centre] + samples[centre + 1])
        margin_one = 0.5 * (one[centre] + one[centre + 1]) - vref
        margin_zero = vref - 0.5 * (zero[centre] + zero[centre + 1])
    else:
        middle = samples[centre]
        margin_one, margin_zero = one[centre] - vref, vref - zero[centre]
    width = (last - first + 1) * step / ui
    return Eye(float(2 * min(margin_one, margin_zero)), float(width), float(vref), code, float(middle), target)


def slice_eye(slice, vref_code=None):
    """The pad eye of a slice, at its own Vref code when it has one, else at the model's choice."""
    code = slice.vref_code if vref_code is None else vref_code
    levels = slice.vref_levels_v
    if code is None:
        return eye(slice.pulse_time_s, slice.pulse_pad_v, slice.low_v, slice.high_v, slice.ui_s, levels=levels)
    found = eye(slice.pulse_time_s, slice.pulse_pad_v, slice.low_v, slice.high_v, slice.ui_s, vref=levels[code])
    return found._replace(vref_code=code)


def superpose(time, pulse, low, ui, launch, bits, origin, points=128):
    """The pad wave of bits sent from origin one UI apart, as the sum of the one-bit pulse launched at launch.

    The source holds its first bit before origin and its last bit after the end, as the lane's does, so
    both runs are carried on for the length of the pulse record.
    """
    time = np.asarray(time, dtype=float)
    excess = np.asarray(pulse, dtype=float) - low
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
        raise link.MeasureError("bits must be a 1-d run of at least two 0s and 1s")
    if not time[0] <= launch <= time[-1]:
        raise link.MeasureError(f"launch {launch:g} s lies outside the pulse record")

    step = ui / points
    first = int(np.floor((time[0] - launch) / step))
    last = int(np.ceil((time[-1] - launch) / step))
    shape = np.interp(launch + step * np.arange(first, last + 1), time, excess, left=0.0, right=0.0)

    held = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    sent = np.concatenate([np.full(held, bits[0]), bits, np.full(held, bits[-1])])
    train = np.zeros(len(sent) * points)
    train[::points] = sent
    wave = low + np.convolve(train, shape)
    moments = origin + step * (np.arange(len(wave)) + first - held * points)
    return moments, wave


def sent_eye(time, pulse, low, high, ui, launch, bits, origin, start, end, vref):
    """The pad eye of the pulse superposed over the bits sent from origin, measured as the lane measures
    its own pad eye (link.eye) between start and end about vref.

    The lane finds its sent bits by aligning the samples to PRBS7, so bits must be a stretch of PRBS7.
    """
    time, pulse = check_pulse(time, pulse, low, high)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < link.PERIOD or not np.isin(bits, (0, 1)).all():
        raise link.MeasureError(f"bits must be a 1-d run of 0s and 1s at least one PRBS7 period ({link.PERIOD}) long")
    if link.compare(bits, np.zeros_like(bits))["errors"]:
        raise link.MeasureError("bits are not a stretch of PRBS7")
    if not origin <= start < end <= origin + len(bits) * ui:
        raise link.MeasureError(f"window {start:g} to {end:g} s is not inside the {len(bits)} bits sent from {origin:g} s")
    moments, wave = superpose(time, pulse, low, ui, launch, bits, origin)
    return link.eye(moments, wave, vref, start, end, ui=ui, origin=origin)


def slice_sent_eye(slice, bits, origin, start, end, vref):
    """The slice's pad pulse over the bits a lane sent, in the lane's window, about the lane's Vref."""
    return sent_eye(slice.pulse_time_s, slice.pulse_pad_v, slice.low_v, slice.high_v, slice.ui_s, slice.launch_s,
                    bits, origin, start, end, vref)
