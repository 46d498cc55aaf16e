import bisect
import collections
import math

import numpy as np

from model import codes, link, pda

GRID = 64
CHUNK = 4096
REFINE = 3

Period = collections.namedtuple("Period", "time_s even odd early late even_index odd_index")


def cell_trim(slice, cell):
    """The model's trim of one delay_cell: the code whose worse edge lies nearest 0.25 UI."""
    rising = np.asarray(getattr(slice, f"delay_{cell}_rise_s")) / slice.ui_s
    falling = np.asarray(getattr(slice, f"delay_{cell}_fall_s")) / slice.ui_s
    return codes.trim_code(rising.tolist(), falling.tolist())


def chosen_codes(slice):
    """Trim and Vref codes of the slice, the model's choice where the slice holds none. Cell B's table
    must be measured behind cell A at its chosen code, as the delay bench takes it."""
    trim_a = cell_trim(slice, "a") if slice.trim_a is None else slice.trim_a
    trim_b = cell_trim(slice, "b") if slice.trim_b is None else slice.trim_b
    vref = pda.slice_eye(slice).vref_code
    return trim_a, trim_b, vref


class Waveform:
    """Pad voltage of a bit sequence as the sum of shifted one-bit pulses, v(t) = low + sum b_m q(t - m UI)."""

    def __init__(self, slice, bits):
        self.ui = slice.ui_s
        self.low = slice.low_v
        self.time = np.asarray(slice.pulse_time_s) - slice.launch_s
        self.excess = np.asarray(slice.pulse_pad_v) - slice.low_v
        self.bits = bits

    def pulse(self, u):
        return np.interp(u, self.time, self.excess, left=0.0, right=0.0)

    def at(self, t, window):
        """v at times t, each near the boundary that opens bit `window`."""
        first = int(np.floor((self.time[0] - self.ui) / self.ui)) - 1
        last = int(np.ceil((self.time[-1] + self.ui) / self.ui)) + 1
        total = np.full(np.shape(t), self.low)
        for k in range(first, last + 1):
            index = window - k
            inside = (index >= 0) & (index < len(self.bits))
            bit = np.where(inside, self.bits[np.clip(index, 0, len(self.bits) - 1)], 0)
            total = total + bit * self.pulse(t - index * self.ui)
        return total


class FrontEnd:
    """Pad, rx_amp, delay line and slicers of one bit, from the slice's block tables.

    Every pad crossing of Vref is found once from the superposed pulses, moved by its jitter, by
    rx_amp's delay for its direction and overdrive, and by the delay cells at their trims. A slicer
    then reads the tap's state after the last edge before its clock edge.
    """

    def __init__(self, slice, bits, seed, sj_uipp=0.0, sj_hz=0.0, rj_ui=0.0, drift_ui_per_bit=0.0, sj_phase=0.0):
        bits = np.asarray(bits)
        if bits.ndim != 1 or len(bits) < 2 or not np.isin(bits, (0, 1)).all():
            raise ValueError("bits must be a 1-d sequence of 0 and 1")
        self.slice = slice
        self.bits = bits.astype(int)
        self.ui = slice.ui_s
        self.trim_a, self.trim_b, self.vref_code = chosen_codes(slice)
        # rx_amp's tables are measured from the pad's Vref crossing, so they hold its offset already
        self.threshold_v = slice.vref_levels_v[self.vref_code]
        self.count = 0

        waveform = Waveform(slice, self.bits)
        self.anchor = self.rising_crossing(waveform)
        pad, rising, window = self.pad_crossings(waveform)
        overdrive = np.abs(waveform.at(pad + self.ui / 2, window) - self.threshold_v)

        rx = np.where(rising, np.interp(overdrive, slice.rx_overdrive_v, slice.rx_delay_rise_s),
                      np.interp(overdrive, slice.rx_overdrive_v, slice.rx_delay_fall_s))
        cell_a = np.where(rising, slice.delay_a_rise_s[self.trim_a], slice.delay_a_fall_s[self.trim_a])
        cell_b = np.where(rising, slice.delay_b_rise_s[self.trim_b], slice.delay_b_fall_s[self.trim_b])
        clean_c = pad + rx + cell_a
        self.latency, self.tap_c_width_ui = self.tap_c_window(clean_c - window * self.ui)

        rng = np.random.default_rng(seed)
        self.sj_peak = sj_uipp / 2 * self.ui
        self.sj_hz = sj_hz
        self.sj_phase = sj_phase
        self.drift = drift_ui_per_bit * self.ui
        random = rng.normal(0.0, rj_ui * self.ui, len(self.bits) + 1) if rj_ui > 0 else np.zeros(len(self.bits) + 1)
        shift = self.deterministic_shift(window) + random[window]

        self.pad = pad + shift
        self.rising = rising
        self.window = window
        self.settled_c = clean_c + self.deterministic_shift(window)
        self.clean_c = clean_c
        self.clean_taps = {"e": pad + rx, "c": clean_c, "l": clean_c + cell_b}
        self.taps = {}
        for name, time in self.clean_taps.items():
            order = np.argsort(time + shift, kind="stable")
            self.taps[name] = ((time + shift)[order], rising[order].astype(int))
        self.lists = {name: (edges.tolist(), states.tolist()) for name, (edges, states) in self.taps.items()}

    def rising_crossing(self, waveform):
        above = waveform.excess + self.slice.low_v > self.threshold_v
        if not above.any():
            raise link.MeasureError(f"the one-bit pulse never crosses the threshold {self.threshold_v:.3f} V")
        index = int(np.argmax(above))
        if index == 0:
            raise link.MeasureError("the one-bit pulse starts above the threshold")
        v0, v1 = waveform.excess[index - 1:index + 1] + self.slice.low_v
        t0, t1 = waveform.time[index - 1:index + 1]
        return t0 + (self.threshold_v - v0) / (v1 - v0) * (t1 - t0)

    def pad_crossings(self, waveform):
        """Crossings of the threshold, sampled GRID times a UI in windows of one UI centred on each
        boundary's nominal crossing, then refined by the secant method on the superposed pulses."""
        offsets = (np.arange(GRID) / GRID - 0.5) * self.ui
        first = int(np.floor((waveform.time[0] - self.anchor - self.ui) / self.ui)) - 1
        last = int(np.ceil((waveform.time[-1] - self.anchor + self.ui) / self.ui)) + 1
        cursors = np.arange(first, last + 1)
        table = waveform.pulse(cursors[:, None] * self.ui + self.anchor + offsets[None, :])

        padded = np.concatenate([np.zeros(last, dtype=int), self.bits, np.zeros(-first + 1, dtype=int)])
        count = len(self.bits) + 1
        found_time, found_rising, found_window = [], [], []
        previous = None
        for start in range(0, count, CHUNK):
            windows = np.arange(start, min(start + CHUNK, count))
            # bit n - k sits at padded[n - k + last]
            history = padded[windows[:, None] - cursors[None, :] + last].astype(float)
            # einsum, not a BLAS product, to keep to one thread
            levels = (waveform.low + np.einsum("nk,kj->nj", history, table)).ravel()
            times = (windows[:, None] * self.ui + self.anchor + offsets[None, :]).ravel()
            owner = np.repeat(windows, GRID)
            if previous is not None:
                levels = np.concatenate([[previous[0]], levels])
                times = np.concatenate([[previous[1]], times])
                owner = np.concatenate([[previous[2]], owner])
            above = levels > self.threshold_v
            where = np.flatnonzero(above[1:] != above[:-1])
            fraction = (self.threshold_v - levels[where]) / (levels[where + 1] - levels[where])
            found_time.append(times[where] + fraction * (times[where + 1] - times[where]))
            found_rising.append(above[where + 1])
            found_window.append(owner[where + 1])
            previous = (levels[-1], times[-1], owner[-1])

        time = np.concatenate(found_time)
        rising = np.concatenate(found_rising)
        window = np.concatenate(found_window)
        low = time - self.ui / GRID
        high = time + self.ui / GRID
        for _ in range(REFINE):
            v_low = waveform.at(low, window) - self.threshold_v
            v_high = waveform.at(high, window) - self.threshold_v
            slope = np.where(v_high != v_low, v_high - v_low, 1.0)
            guess = np.clip(low - v_low * (high - low) / slope, time - self.ui / GRID, time + self.ui / GRID)
            low, high = guess - self.ui / (16 * GRID), guess + self.ui / (16 * GRID)
            time = guess
        return time, rising, window

    def tap_c_window(self, phases_s):
        """Start of a bit's window at tap C after its start at the DRAM source (the middle of the
        crossing spread, half a UI before the eye centre), and the tap C eye width in UI."""
        if len(phases_s) < 2:
            raise link.MeasureError("the bit sequence has fewer than two edges at tap C")
        spread, middle = link.crossing_spread(phases_s / self.ui)
        mean = float(np.mean(phases_s))
        return mean + ((middle * self.ui - mean + self.ui / 2) % self.ui - self.ui / 2), 1.0 - spread

    def deterministic_shift(self, window):
        t = window * self.ui
        return self.sj_peak * np.sin(2 * np.pi * self.sj_hz * t + self.sj_phase) + self.drift * window

    def sample(self, tap, time):
        """Decisions of a slicer on tap e, c or l at the given clock edge times."""
        edges, states = self.taps[tap]
        where = np.searchsorted(edges, time, side="right") - 1
        return np.where(where >= 0, states[np.maximum(where, 0)], 0)

    def margins(self, time, index):
        """Time from the edge that opens bit `index` at tap C to each sample, and from the sample to the
        edge that closes it, both without the random jitter; infinite where the bit has no such edge."""
        time = np.asarray(time, dtype=float)
        index = np.asarray(index)
        count = len(self.bits) + 2
        opening = np.full(count, -np.inf)
        closing = np.full(count, np.inf)
        first = np.unique(self.window, return_index=True)[1]
        last = len(self.window) - 1 - np.unique(self.window[::-1], return_index=True)[1]
        windows = np.unique(self.window)
        opening[windows] = self.settled_c[last]
        closing[windows] = self.settled_c[first]
        inside = np.clip(index, 0, count - 2)
        return time - opening[inside], closing[inside + 1] - time

    def state(self, tap, time):
        edges, states = self.lists[tap]
        where = bisect.bisect_right(edges, time) - 1
        return states[where] if where >= 0 else 0

    def index(self, time):
        """Index of the bit whose window at tap C, moved by the sinusoidal jitter and the drift, holds time."""
        index = math.floor((time - self.latency) / self.ui)
        for _ in range(3):
            shift = (self.sj_peak * math.sin(2 * math.pi * self.sj_hz * index * self.ui + self.sj_phase)
                     + self.drift * index)
            index = math.floor((time - self.latency - shift) / self.ui)
        return index

    def edges(self, position, period):
        code = position % 16
        wraps = position // 16
        moved = (period + wraps) * 2 * self.ui
        return self.slice.ck_s[code] + moved, self.slice.ckb_s[code] + moved

    def period(self, position):
        ck, ckb = self.edges(position, self.count)
        self.count += 1
        even_index, odd_index = self.index(ck), self.index(ckb)
        if max(even_index, odd_index) >= len(self.bits):
            raise IndexError(f"sample at {ck * 1e9:.3f} ns lies past the last of {len(self.bits)} bits")
        return Period(ck, self.state("c", ck), self.state("c", ckb), self.state("e", ck), self.state("l", ck),
                      even_index, odd_index)
