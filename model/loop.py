import collections
import dataclasses
import math

import numpy as np

from model import budget, codes, link
from model.frontend import FrontEnd

UPDATE_BITS = 16
DEPTH = 2
SETTLE_PERIODS = 16
SEEDS = tuple(range(1, 9))
LEAST_BITS = 8000
CYCLES = 2
HALVINGS = 3
SCAN_CHUNK = 16
# golden-ratio steps spread the seeds' jitter phases evenly over a cycle for any number of seeds
PHASE_STEP = (math.sqrt(5) - 1) / 2
# a margin beyond this many sigma adds under 1e-32 to the error rate
Q_CUT = 12.0

Run = collections.namedtuple("Run", "positions errors compared ber worst_margin_ui")
Tolerance = collections.namedtuple("Tolerance", "uipp at_limit worst_seed")


def sj_phase(seed):
    """Phase of the sinusoidal jitter at bit 0 for a seed, 0 for seed 1."""
    return 2 * math.pi * (((seed - 1) * PHASE_STEP) % 1.0)


def corner_latency_periods(slice):
    """ck periods from the update's last bit to the step at the slicers, at the slice's corner. The
    update's last bit is odd, sampled on ckb a bit before the next ck edge."""
    return (budget.latency_bits(slice.corner) - 1) // 2


def rj_default(slice):
    return budget.RJ_S / slice.ui_s


def start_position(front, shift_s=None):
    """Code whose ck edge lands nearest the tap C eye centre, moved by the jitter at bit 0, where every
    run starts. A run that starts part way round the sinusoid starts locked, as a tolerance test does."""
    shift_s = float(front.deterministic_shift(0)) if shift_s is None else shift_s
    return codes.phase_code(front.latency + front.ui / 2 + shift_s, front.slice.ck_s[0], front.ui)


def sequence_bits(periods, sj_uipp=0.0, drift_ui_per_bit=0.0):
    return int(2 * periods * (1 + abs(drift_ui_per_bit)) + 64 + 2 * sj_uipp)


def check_settings(periods, depth, update_bits, settle_periods):
    if update_bits % 2 or update_bits < 2:
        raise ValueError(f"update period {update_bits} bits is not a whole number of ck periods")
    if depth < 1:
        raise ValueError(f"filter depth {depth} must be at least 1")
    if settle_periods >= periods:
        raise ValueError(f"{periods} periods leave nothing after {settle_periods} settling periods")


def run(slice, periods, seed, sj_uipp=0.0, sj_hz=0.0, rj_ui=None, drift_ui_per_bit=0.0, depth=DEPTH,
        update_bits=UPDATE_BITS, start=None, latency_periods=None, settle_periods=SETTLE_PERIODS,
        phase=None, count=None, lock_updates=0, ckb_pair=False):
    """Bit-by-bit loop on the front end for a number of ck periods.

    Every update_bits / 2 periods the sign of (late flags - early flags) goes into a filter counter,
    which steps the position once its magnitude reaches depth and then clears. A step takes effect
    latency_periods later, by default the slice corner's. The first lock_updates updates run as
    the RTL's LOCK mode, stepping on every vote, which leaves the counter clear. With ckb_pair, a
    second early/late pair on ckb adds its flags against the odd sample to the same update. The error rate is a Q-function estimate: the mean over the compared
    samples of Q(m_open / sigma) + Q(m_close / sigma), with m the time from the sample to the edges
    of its bit at tap C without random jitter, and sigma the random jitter. The jitter's phase is
    the seed's unless given, and count sets the length of the bit sequence where a batch shares it.
    """
    check_settings(periods, depth, update_bits, settle_periods)
    rj_ui = rj_default(slice) if rj_ui is None else rj_ui
    phase = sj_phase(seed) if phase is None else phase
    count = sequence_bits(periods, sj_uipp, drift_ui_per_bit) if count is None else count
    bits = link.prbs7(count)
    front = FrontEnd(slice, bits, seed, sj_uipp=sj_uipp, sj_hz=sj_hz, rj_ui=rj_ui,
                     drift_ui_per_bit=drift_ui_per_bit, sj_phase=phase)
    position = start_position(front) if start is None else start
    latency_periods = corner_latency_periods(slice) if latency_periods is None else latency_periods
    pending = collections.deque([position] * latency_periods)
    per_update = update_bits // 2
    early = late = 0
    filter_count = 0
    updates = 0
    target = position

    positions = np.empty(periods, dtype=int)
    times = np.empty((periods, 2))
    indices = np.empty((periods, 2), dtype=int)
    decisions = np.empty((periods, 2), dtype=int)
    for period in range(periods):
        pending.append(target)
        position = pending.popleft()
        sample = front.period(position)
        positions[period] = position
        times[period] = front.edges(position, period)
        indices[period] = (sample.even_index, sample.odd_index)
        decisions[period] = (sample.even, sample.odd)

        early += sample.early != sample.even
        late += sample.late != sample.even
        if ckb_pair:
            early += front.state("e", times[period, 1]) != sample.odd
            late += front.state("l", times[period, 1]) != sample.odd
        if (period + 1) % per_update == 0:
            updates += 1
            vote = (late > early) - (late < early)
            filter_count += vote
            if abs(filter_count) >= (1 if updates <= lock_updates else depth):
                target += 1 if filter_count > 0 else -1
                filter_count = 0
            early = late = 0

    indices, times, decisions = indices[settle_periods:], times[settle_periods:], decisions[settle_periods:]
    valid = indices >= 0
    errors = int((decisions[valid] != bits[indices[valid]]).sum())
    opening, closing = front.margins(times[valid], indices[valid])
    # without random jitter the estimate falls to the fraction of samples beyond an edge
    sigma = max(rj_ui, 1e-9) * front.ui
    tails = np.vectorize(budget.q)
    ber = float(np.mean(tails(opening / sigma) + tails(closing / sigma)))
    worst = float(min(opening.min(), closing.min()) / front.ui)
    return Run(positions, errors, int(valid.sum()), ber, worst)


def passes(result, ber=budget.BER):
    return result.errors == 0 and result.ber <= ber


def run_periods(sj_hz, ui_s, cycles=CYCLES, least_bits=LEAST_BITS):
    """Ck periods for `cycles` jitter cycles at the slice's UI after settling, and at least `least_bits` bits."""
    if ui_s <= 0:
        raise ValueError(f"unit interval {ui_s} s must be positive")
    least = int(math.ceil(least_bits / 2))
    if sj_hz <= 0:
        return least + SETTLE_PERIODS
    return max(least, int(math.ceil(cycles / (sj_hz * 2 * ui_s)))) + SETTLE_PERIODS


class Batch:
    """Cases of one slice that share a bit sequence, each with its own seed, amplitude and jitter phase.

    The pad crossings and their clean tap times are found once. Each case then has its own sorted
    edges at taps E, C and L, and a pointer into each that follows ck forward reads its slicers.
    """

    def __init__(self, slice, periods, count, sj_hz=0.0, rj_ui=None, drift_ui_per_bit=0.0):
        self.slice = slice
        self.periods = periods
        self.sj_hz = sj_hz
        self.rj_ui = rj_default(slice) if rj_ui is None else rj_ui
        self.drift_ui_per_bit = drift_ui_per_bit
        self.bits = link.prbs7(count)
        self.front = FrontEnd(slice, self.bits, 0)
        self.ui = self.front.ui
        self.draws = {}

    def random(self, seed):
        """The seed's random jitter at each bit boundary, drawn as FrontEnd draws it."""
        if seed not in self.draws:
            size = len(self.bits) + 1
            if self.rj_ui > 0:
                self.draws[seed] = np.random.default_rng(seed).normal(0.0, self.rj_ui * self.ui, size)
            else:
                self.draws[seed] = np.zeros(size)
        return self.draws[seed]

    def shift(self, index, peak, phase):
        """Sinusoidal jitter and drift at bit `index`, one row a case."""
        t = index * self.ui
        drift = self.drift_ui_per_bit * self.ui * index
        return peak[:, None] * np.sin(2 * np.pi * self.sj_hz * t + phase[:, None]) + drift

    def index(self, time, peak, phase):
        """FrontEnd.index for every case at once; time has one row a case."""
        latency = self.front.latency
        index = np.floor((time - latency) / self.ui)
        drift = self.drift_ui_per_bit * self.ui
        for _ in range(3):
            shift = peak[:, None] * np.sin(2 * np.pi * self.sj_hz * index * self.ui + phase[:, None]) + drift * index
            index = np.floor((time - latency - shift) / self.ui)
        return index.astype(int)

    def run(self, seeds, amplitudes, depth=DEPTH, update_bits=UPDATE_BITS, start=None,
            latency_periods=None, settle_periods=SETTLE_PERIODS, lock_updates=0, ckb_pair=False):
        """loop.run over every (seed, amplitude) case in one pass over the periods; a Run per case."""
        periods = self.periods
        check_settings(periods, depth, update_bits, settle_periods)
        latency_periods = corner_latency_periods(self.slice) if latency_periods is None else latency_periods
        seeds = np.asarray(seeds, dtype=int).ravel()
        amplitudes = np.asarray(amplitudes, dtype=float).ravel()
        if len(seeds) != len(amplitudes) or len(seeds) == 0:
            raise ValueError(f"{len(seeds)} seeds and {len(amplitudes)} amplitudes do not make a batch")
        if sequence_bits(periods, amplitudes.max(), self.drift_ui_per_bit) > len(self.bits):
            raise ValueError(f"{len(self.bits)} bits are too few for {periods} periods at {amplitudes.max()} UIpp")
        cases = len(seeds)
        ui = self.ui
        front = self.front
        peak = amplitudes / 2 * ui
        phase = np.array([sj_phase(seed) for seed in seeds])

        # each case's edges at taps e, c and l
        window = front.window
        random = np.stack([self.random(seed)[window] for seed in seeds])
        shift = self.shift(window[None, :], peak, phase) + random
        edges, states = [], []
        for name in ("e", "c", "l"):
            moved = front.clean_taps[name][None, :] + shift
            order = np.argsort(moved, axis=1, kind="stable")
            edges.append(np.take_along_axis(moved, order, axis=1))
            states.append(front.rising[order].astype(np.int8))
        # each row opens with an edge at -inf into state 0 and closes with one at +inf, so a
        # pointer that only moves forward never leaves its row
        rows = 3 * cases
        edges = np.concatenate([np.full((rows, 1), -np.inf), np.concatenate(edges), np.full((rows, 1), np.inf)], axis=1)
        states = np.concatenate(states)
        states = np.concatenate([np.zeros((rows, 1), dtype=np.int8), states, states[:, -1:]], axis=1)
        width = edges.shape[1]
        flat = edges.ravel()
        flat_states = states.ravel()
        ck_s = np.asarray(self.slice.ck_s, dtype=float)
        ckb_s = np.asarray(self.slice.ckb_s, dtype=float)
        if start is None:
            initial = np.array([start_position(front, float(value)) for value in peak * np.sin(phase)], dtype=int)
        else:
            initial = np.full(cases, start, dtype=int)
        per_update = update_bits // 2
        targets = np.empty((periods, cases), dtype=int)
        positions = np.empty((periods, cases), dtype=int)
        target = initial.copy()
        held = initial
        early = np.zeros(cases, dtype=int)
        late = np.zeros(cases, dtype=int)
        filter_count = np.zeros(cases, dtype=int)
        loop_even = np.empty((periods, cases), dtype=np.int8)
        # ck and ckb move on 2 UI less at most one code a period, so each pointer only ever moves forward
        first_ck = np.tile(ck_s[initial % 16] + (initial // 16) * 2 * ui, 3)
        pointer = np.arange(rows) * width + (edges <= first_ck[:, None]).sum(axis=1) - 1
        first_ckb = np.tile(ckb_s[initial % 16] + (initial // 16) * 2 * ui, 3)
        pointer_b = np.arange(rows) * width + (edges <= first_ckb[:, None]).sum(axis=1) - 1
        updates = 0
        for period in range(periods):
            targets[period] = target
            position = targets[period - latency_periods] if period >= latency_periods else held
            positions[period] = position
            ck = np.tile(ck_s[position % 16] + (period + position // 16) * 2 * ui, 3)
            ahead = flat[pointer + 1] <= ck
            while ahead.any():
                pointer += ahead
                ahead = flat[pointer + 1] <= ck
            sampled = flat_states[pointer]
            even = sampled[cases:2 * cases]
            loop_even[period] = even
            early += sampled[:cases] != even
            late += sampled[2 * cases:] != even
            if ckb_pair:
                ckb = np.tile(ckb_s[position % 16] + (period + position // 16) * 2 * ui, 3)
                ahead = flat[pointer_b + 1] <= ckb
                while ahead.any():
                    pointer_b += ahead
                    ahead = flat[pointer_b + 1] <= ckb
                sampled = flat_states[pointer_b]
                odd = sampled[cases:2 * cases]
                early += sampled[:cases] != odd
                late += sampled[2 * cases:] != odd
            if (period + 1) % per_update == 0:
                updates += 1
                filter_count += np.sign(late - early)
                moving = np.abs(filter_count) >= (1 if updates <= lock_updates else depth)
                target = target + np.where(moving, np.sign(filter_count), 0)
                filter_count[moving] = 0
                early[:] = 0
                late[:] = 0

        return self.judge(positions, loop_even.T, edges[cases:2 * cases], states[cases:2 * cases], peak, phase,
                          settle_periods, ck_s, ckb_s)

    def judge(self, positions, loop_even, edges, states, peak, phase, settle_periods, ck_s, ckb_s):
        """Errors and the Q-function estimate of every case, as run() takes them."""
        ui = self.ui
        front = self.front
        periods, cases = positions.shape
        moved = (np.arange(periods)[:, None] + positions // 16) * 2 * ui
        ck = (ck_s[positions % 16] + moved).T
        ckb = (ckb_s[positions % 16] + moved).T
        even_index = self.index(ck, peak, phase)
        odd_index = self.index(ckb, peak, phase)
        if max(even_index.max(), odd_index.max()) >= len(self.bits):
            raise IndexError(f"a sample lies past the last of {len(self.bits)} bits")
        even = np.stack([states[case][np.searchsorted(edges[case], ck[case], side="right") - 1]
                         for case in range(cases)])
        odd = np.stack([states[case][np.searchsorted(edges[case], ckb[case], side="right") - 1]
                        for case in range(cases)])
        if not np.array_equal(even, loop_even):
            raise RuntimeError("the loop's pointers read a tap C state that a search does not")

        # period by period, even then odd, after settling
        times = np.stack([ck, ckb], axis=2)[:, settle_periods:].reshape(cases, -1)
        indices = np.stack([even_index, odd_index], axis=2)[:, settle_periods:].reshape(cases, -1)
        decisions = np.stack([even, odd], axis=2)[:, settle_periods:].reshape(cases, -1)
        valid = indices >= 0
        safe = np.clip(indices, 0, len(self.bits) - 1)
        wrong = (decisions != self.bits[safe]) & valid

        # edges that open and close each bit at tap C, without random jitter
        count = len(self.bits) + 2
        window = front.window
        first = np.unique(window, return_index=True)[1]
        last = len(window) - 1 - np.unique(window[::-1], return_index=True)[1]
        windows = np.unique(window)
        settled = front.clean_c[None, :] + self.shift(window[None, :], peak, phase)
        opening = np.full((cases, count), -np.inf)
        closing = np.full((cases, count), np.inf)
        opening[:, windows] = settled[:, last]
        closing[:, windows] = settled[:, first]
        inside = np.clip(indices, 0, count - 2)
        rows = np.arange(cases)[:, None]
        open_s = times - opening[rows, inside]
        close_s = closing[rows, inside + 1] - times

        sigma = max(self.rj_ui, 1e-9) * ui
        runs = []
        for case in range(cases):
            keep = valid[case]
            margins = np.concatenate([open_s[case][keep], close_s[case][keep]]) / sigma
            near = margins[margins < Q_CUT]
            tails = sum(budget.q(value) for value in near.tolist())
            compared = int(keep.sum())
            ber = tails / compared
            worst = float(min(open_s[case][keep].min(), close_s[case][keep].min()) / ui)
            runs.append(Run(positions[:, case].copy(), int(wrong[case].sum()), compared, float(ber), worst))
        return runs


def scan(evaluate, step, limit_uipp, halvings=HALVINGS, chunk=SCAN_CHUNK):
    """Largest amplitude below the first failure, on a grid of `step` from zero.

    evaluate(amplitudes) gives, for each amplitude, the seeds that fail there, worst first, and the
    seed nearest failure where all pass. The grid is run `chunk` points at a time up to its first
    failure. The last step is then bisected `halvings` times, with every point of the bisection run
    at once, and the figure is the last of them before the first that fails, so that no failing
    point lies under it. At limit_uipp without a failure the figure is the limit, marked as a bound.
    """
    if step <= 0 or limit_uipp <= 0:
        raise ValueError(f"scan step {step} and limit {limit_uipp} UIpp must be positive")
    count = int(math.floor(limit_uipp / step + 1e-9))
    grid = [step * index for index in range(count + 1)]
    if limit_uipp - grid[-1] > 1e-9:
        grid.append(limit_uipp)

    below = None
    for first in range(0, len(grid), chunk):
        points = grid[first:first + chunk]
        found = evaluate(points)
        if len(found) != len(points):
            raise ValueError(f"{len(found)} verdicts for {len(points)} amplitudes")
        for amplitude, (failing, nearest) in zip(points, found):
            if failing:
                if below is None:
                    return Tolerance(0.0, False, failing[0])
                return bisect(evaluate, below, amplitude, failing[0], halvings)
            below, closest = amplitude, nearest
    return Tolerance(limit_uipp, True, closest)


def bisect(evaluate, low, high, worst, halvings):
    parts = 2 ** halvings
    points = [low + (high - low) * index / parts for index in range(1, parts)]
    if not points:
        return Tolerance(low, False, worst)
    for amplitude, (failing, _) in zip(points, evaluate(points)):
        if failing:
            return Tolerance(low, False, failing[0])
        low = amplitude
    return Tolerance(low, False, worst)


def verdicts(runs, seeds, ber=budget.BER):
    """The failing seeds, worst margin first, and the seed nearest failure."""
    order = sorted(range(len(seeds)), key=lambda index: (runs[index].worst_margin_ui, seeds[index]))
    failing = [seeds[index] for index in order if not passes(runs[index], ber)]
    return failing, seeds[order[0]]


def tolerance(slice, sj_hz, step, limit_uipp, seeds=SEEDS, depth=DEPTH, update_bits=UPDATE_BITS, rj_ui=None,
              periods=None, halvings=HALVINGS, chunk=SCAN_CHUNK, ckb_pair=False, latency_periods=None):
    """Largest sinusoidal jitter at sj_hz, in UI peak to peak, at which every seed passes: no error in
    the run and an estimated error rate at most 1e-12. Each seed has its own jitter phase and random
    draw. The scan runs from zero in steps of `step` to the first failing amplitude, and its last
    step is bisected. Returns a Tolerance: the figure, whether the scan reached limit_uipp (a lower
    bound), and the seed that failed first, or nearest failure at the limit."""
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ValueError("a tolerance needs at least one seed")
    periods = run_periods(sj_hz, slice.ui_s) if periods is None else periods
    batch = Batch(slice, periods, sequence_bits(periods, limit_uipp), sj_hz=sj_hz, rj_ui=rj_ui)

    def evaluate(amplitudes):
        cases = [(seed, amplitude) for amplitude in amplitudes for seed in seeds]
        runs = batch.run([seed for seed, _ in cases], [amplitude for _, amplitude in cases], depth=depth,
                         update_bits=update_bits, ckb_pair=ckb_pair, latency_periods=latency_periods)
        width = len(seeds)
        return [verdicts(runs[index * width:(index + 1) * width], seeds) for index in range(len(amplitudes))]

    return scan(evaluate, step, limit_uipp, halvings, chunk)


def slicing_corners(slice, eye, error_v=budget.SLICING_V):
    """The slice with its Vref level error_v above and below the eye's vertical centre, standing for
    the rx_amp offset and the Vref error together. The share of the offset that the rx_amp delay
    tables hold, its time at the rx bench's edge, comes on top."""
    corners = []
    for sign in (1, -1):
        shift = eye.target_v + sign * error_v - slice.vref_levels_v[eye.vref_code]
        levels = [level + shift for level in slice.vref_levels_v]
        corners.append(dataclasses.replace(slice, vref_code=eye.vref_code, vref_levels_v=levels))
    return corners
