"""PRBS7 pattern, bit comparison and eye measurement of the read lane."""

import pathlib

import numpy as np

UI = 625e-12
PERIOD = 127


class MeasureError(ValueError):
    pass


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, Fibonacci form, shifting the new bit in at the bottom."""
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed {seed} must be 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def compare(received, parity, settle=0):
    """Align the received bits once to the PRBS7 sequence and count errors.

    received: bits in time order; parity: 0 for an even (ck) sample, 1 for an odd (ckb) one.
    The first `settle` bits are skipped. The alignment is the one offset into the period that
    gives the fewest errors over the compared bits.
    """
    received = np.asarray(received)
    parity = np.asarray(parity)
    if received.ndim != 1 or received.shape != parity.shape:
        raise MeasureError("received bits and their parities must be equal-length 1-d arrays")
    if not np.isin(received, (0, 1)).all() or not np.isin(parity, (0, 1)).all():
        raise MeasureError("received bits and parities must be 0 or 1")
    bits = received[settle:]
    odd = parity[settle:]
    if len(bits) < PERIOD:
        raise MeasureError(f"{len(bits)} bits after settling, fewer than one PRBS7 period")

    reference = prbs7(PERIOD)
    index = np.arange(len(bits))
    table = np.array([bits != reference[(index + offset) % PERIOD] for offset in range(PERIOD)])
    offset = int(np.argmin(table.sum(axis=1)))
    wrong = table[offset]
    return {"errors": int(wrong.sum()), "bits": len(bits), "errors_even": int(wrong[odd == 0].sum()),
            "errors_odd": int(wrong[odd == 1].sum()), "offset": offset}


def crossings(time, voltage, level):
    """Interpolated times at which the waveform crosses `level`, with +1 rising and -1 falling."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or len(time) < 2:
        raise MeasureError("time and voltage must be equal-length 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    above = voltage > level
    where = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - voltage[where]) / (voltage[where + 1] - voltage[where])
    return time[where] + fraction * (time[where + 1] - time[where]), np.where(above[where + 1], 1, -1)


def crossing_spread(phases):
    """Smallest arc (as a fraction of a UI) that holds every crossing phase, and the arc's middle."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 1.0))
    if len(phases) < 2:
        raise MeasureError("an eye needs at least two crossings")
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1.0]]))
    widest = int(np.argmax(gaps))
    start = phases[(widest + 1) % len(phases)]
    spread = 1.0 - gaps[widest]
    return spread, (start + spread / 2) % 1.0


def opening(time, voltage, level, start, stop, ui=UI, origin=0.0):
    """Eye width in UI from the spread of level crossings, the eye centre's phase in UI, and the crossing count."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    window = (time >= start) & (time <= stop)
    if window.sum() < 4:
        raise MeasureError(f"no waveform between {start:g} and {stop:g} s")
    found, _ = crossings(time[window], voltage[window], level)
    if len(found) < 2:
        raise MeasureError(f"the waveform crosses {level:g} V fewer than twice between {start:g} and {stop:g} s")
    spread, middle = crossing_spread((found - origin) / ui)
    return 1.0 - spread, (middle + 0.5) % 1.0, len(found)


def eye(time, voltage, level, start, stop, ui=UI, origin=0.0):
    """Eye of a PRBS7 waveform around `level` between start and stop.

    Width: one UI less the spread of the level crossings folded onto one UI. Height: at the
    middle of the open part, the lowest sample of a sent one less the highest sample of a sent
    zero, with the samples aligned once to the PRBS7 sequence by correlation. A closed eye gives a width of 0
    or less, or a negative height.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    width, centre_phase, count = opening(time, voltage, level, start, stop, ui, origin)

    first = np.ceil((start - origin) / ui - centre_phase)
    last = np.floor((stop - origin) / ui - centre_phase)
    centres = origin + (np.arange(first, last + 1) + centre_phase) * ui
    samples = np.interp(centres, time, voltage)
    if len(samples) < PERIOD:
        raise MeasureError(f"{len(samples)} bits in the eye, fewer than one PRBS7 period")

    # align by correlation, not by decisions, so that a closed eye still finds its bits
    sign = 2 * prbs7(PERIOD) - 1
    index = np.arange(len(samples))
    score = [np.dot(samples - level, sign[(index + offset) % PERIOD]) for offset in range(PERIOD)]
    sent = prbs7(PERIOD)[(index + int(np.argmax(score))) % PERIOD]
    lowest_one, highest_zero = float(samples[sent == 1].min()), float(samples[sent == 0].max())
    margin = min(lowest_one - level, level - highest_zero)
    return {"width_ui": width, "height_v": float(2 * margin), "middle_v": (lowest_one + highest_zero) / 2,
            "centre_s": float(origin + centre_phase * ui), "crossings": count, "samples": len(samples),
            "errors": int(((samples > level) != (sent == 1)).sum())}


def read_waveform(path, columns=2):
    """A text waveform of time and values, '#' lines skipped; anything else unreadable fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} is garbled: expected {columns} finite columns")
    return [data[:, index] for index in range(columns)]
