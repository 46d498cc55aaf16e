import collections
import dataclasses
import math

import numpy as np

from model import budget, codes, link
from model.frontend import FrontEnd
from model.params import UI

UPDATE_BITS = 16
DEPTH = 2
RJ_UI = budget.RJ_S / UI
SETTLE_PERIODS = 16

Run = collections.namedtuple("Run", "positions errors compared ber worst_margin_ui")


def start_position(front):
    """Code whose ck edge lands nearest the tap C eye centre, where every run starts."""
    return codes.phase_code(front.latency + front.ui / 2, front.slice.ck_s[0], front.ui)


def corner_latency_periods(slice):
    """ck periods from the update's last bit to the step at the slicers, at the slice's corner. The
    update's last bit is odd, sampled on ckb a bit before the next ck edge."""
    return (budget.latency_bits(slice.corner) - 1) // 2


def run(slice, periods, seed, sj_uipp=0.0, sj_hz=0.0, rj_ui=RJ_UI, drift_ui_per_bit=0.0, depth=DEPTH,
        update_bits=UPDATE_BITS, start=None, latency_periods=None, settle_periods=SETTLE_PERIODS,
        lock_updates=0, ckb_pair=False):
    """Bit-by-bit loop on the front end for a number of ck periods.

    Every update_bits / 2 periods the sign of (late flags - early flags) goes into a filter counter,
    which steps the position once its magnitude reaches depth and then clears. A step takes effect
    latency_periods later, by default the slice corner's. The first lock_updates updates run as
    the RTL's LOCK mode, stepping on every vote, which leaves the counter clear. With
    ckb_pair, a second early/late pair on ckb adds its flags against the odd sample to the same
    update. The error rate is a Q-function estimate: the mean over the compared
    samples of Q(m_open / sigma) + Q(m_close / sigma), with m the time from the sample to the edges
    of its bit at tap C without random jitter, and sigma the random jitter.
    """
    if update_bits % 2 or update_bits < 2:
        raise ValueError(f"update period {update_bits} bits is not a whole number of ck periods")
    if depth < 1:
        raise ValueError(f"filter depth {depth} must be at least 1")
    if settle_periods >= periods:
        raise ValueError(f"{periods} periods leave nothing after {settle_periods} settling periods")
    count = int(2 * periods * (1 + abs(drift_ui_per_bit)) + 64 + 2 * sj_uipp)
    bits = link.prbs7(count)
    front = FrontEnd(slice, bits, seed, sj_uipp=sj_uipp, sj_hz=sj_hz, rj_ui=rj_ui,
                     drift_ui_per_bit=drift_ui_per_bit)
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


def run_periods(sj_hz, cycles=2, least=4000):
    """Long enough for `cycles` jitter cycles after settling, and at least `least` ck periods."""
    if sj_hz <= 0:
        return least + SETTLE_PERIODS
    return max(least, int(math.ceil(cycles / (sj_hz * 2 * UI)))) + SETTLE_PERIODS


def tolerance(slice, sj_hz, seed=1, depth=DEPTH, update_bits=UPDATE_BITS, resolution=0.01, first_uipp=0.25,
              limit_uipp=64.0, rj_ui=RJ_UI, periods=None, relative=0.0):
    """Largest sinusoidal jitter at sj_hz, in UI peak to peak, that passes: no error in the run and
    an estimated error rate at most 1e-12. The amplitude doubles from first_uipp until a run fails,
    then bisects until the bracket is no wider than the resolution or the relative part of the
    figure. Every run uses the same seed. Returns the figure and whether the search stopped at
    limit_uipp, so that it is a lower bound."""
    periods = run_periods(sj_hz) if periods is None else periods

    def good(amplitude):
        return passes(run(slice, periods, seed, sj_uipp=amplitude, sj_hz=sj_hz, rj_ui=rj_ui, depth=depth,
                          update_bits=update_bits))

    if not good(0.0):
        return 0.0, False
    low, high = 0.0, first_uipp
    while good(high):
        low = high
        if high >= limit_uipp:
            return limit_uipp, True
        high = min(2 * high, limit_uipp)
    while high - low > max(resolution, relative * low):
        middle = (low + high) / 2
        low, high = (middle, high) if good(middle) else (low, middle)
    return low, False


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
