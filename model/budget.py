import collections
import csv
import dataclasses
import math
import pathlib

import numpy as np

from model import frontend, link, pda
from model.params import PERIOD

RJ_S = 5e-12
BER = 1e-12
SLICING_V = 0.0425
APERTURE_UIPP = 0.02
# logic bench case loop_latency: the RTL's step reaches the slicers 11 bits after the update's last bit
# with the select changing at the rclk edge
LOGIC_LATENCY_BITS = 11
SELECT_ARRIVAL = pathlib.Path(__file__).resolve().parent / "select_arrival.csv"
LF_UIPP = 2.0
LF_HZ = 0.5e6

Line = collections.namedtuple("Line", "name ui")


def q(x):
    """Gaussian tail probability, Q(x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def q_inverse(probability):
    if not 0 < probability < 0.5:
        raise ValueError(f"tail probability {probability} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if q(middle) > probability else (low, middle)
    return (low + high) / 2


def left_uipp(width_ui, offset_ui, costs_ui=()):
    """Sinusoidal jitter left, peak to peak, in an eye of width_ui sampled offset_ui from its centre.

    The offset closes the near side, so it costs twice its size whatever its sign, and every other
    one-sided cost counts twice as well.
    """
    return width_ui - 2 * abs(offset_ui) - 2 * sum(costs_ui)


def steps_ui(slice):
    """Steps between the ck edges of codes 0 to 15 and from 15 round to code 0 a ck period later."""
    edges = np.asarray(slice.ck_s)
    return np.diff(np.append(edges, edges[0] + 2 * slice.ui_s)) / slice.ui_s


def inl_ui(slice):
    """Largest deviation of a code's ck edge from the code-0 edge plus its code steps, in UI, as the
    phase bench takes it: no mean removed, each deviation taken modulo a ck period."""
    period = 2 * slice.ui_s
    edges = np.asarray(slice.ck_s)
    deviation = np.mod(edges - edges[0] - np.arange(16) * period / 16 + period / 2, period) - period / 2
    return float(np.max(np.abs(deviation)) / slice.ui_s)


def skew_ui(slice):
    return float(np.max(np.abs(np.asarray(slice.ckb_s) - np.asarray(slice.ck_s) - slice.ui_s)) / slice.ui_s)


def interval_ui(slice, trim_a, trim_b):
    """Shorter edge of each delay cell at its trim: the early (cell A) and the late (cell B) interval."""
    early = min(slice.delay_a_rise_s[trim_a], slice.delay_a_fall_s[trim_a]) / slice.ui_s
    late = min(slice.delay_b_rise_s[trim_b], slice.delay_b_fall_s[trim_b]) / slice.ui_s
    return early, late


def rx_spread_ui(slice, eye, trim_a):
    """Peak-to-peak spread of the tap C crossings added after the pad: rx_amp's rising and falling
    delay over the overdrives that the eye's patterns give, and cell A's rising against falling delay."""
    smallest = max(eye.height_v / 2, 1e-3)
    largest = max(slice.high_v - eye.vref_v, eye.vref_v - slice.low_v)
    overdrive = np.linspace(smallest, max(largest, smallest), 64)
    delays = np.concatenate([np.interp(overdrive, slice.rx_overdrive_v, slice.rx_delay_rise_s),
                             np.interp(overdrive, slice.rx_overdrive_v, slice.rx_delay_fall_s)])
    rx = (delays.max() - delays.min()) / slice.ui_s
    cell = abs(slice.delay_a_rise_s[trim_a] - slice.delay_a_fall_s[trim_a]) / slice.ui_s
    return float(rx), float(cell)


def slicing_ui(slice, vref_v, error_v=SLICING_V):
    """Time shift of the one-bit pulse's rising and falling crossings when the threshold moves by
    plus and minus error_v, the worst of the four, in UI: a level error over the pad's edge slope."""
    time = np.asarray(slice.pulse_time_s)
    pulse = np.asarray(slice.pulse_pad_v)

    def edges(level):
        found, sense = link.crossings(time, pulse, level)
        if len(found) != 2 or sense[0] != 1 or sense[1] != -1:
            raise link.MeasureError(f"the one-bit pulse crosses {level:.3f} V {len(found)} times, expected a rise and a fall")
        return found

    centre = edges(vref_v)
    shifts = [np.abs(edges(vref_v + sign * error_v) - centre) for sign in (1, -1)]
    return float(np.max(shifts) / slice.ui_s)


def timing(slice, eye=None, trim_a=None, trim_b=None, slicing_v=SLICING_V, rj_s=RJ_S, ber=BER):
    """One-sided timing budget at the slicers for high-frequency jitter, in UI."""
    chosen = frontend.chosen_codes(slice)
    trim_a = chosen[0] if trim_a is None else trim_a
    eye = pda.slice_eye(slice) if eye is None else eye
    rx, cell = rx_spread_ui(slice, eye, trim_a)
    sigma = q_inverse(ber)
    offset = float(steps_ui(slice).max()) / 2
    costs = [
        Line("rx_amp duty-cycle error and ISI", -rx / 2),
        Line("cell A rising against falling", -cell / 2),
        Line("ck/ckb skew, odd bits", -skew_ui(slice)),
        Line(f"random jitter, {rj_s * 1e12:g} ps rms at {ber:g} ({sigma:.2f} sigma)", -sigma * rj_s / slice.ui_s),
        Line("slicer aperture and setup, allowance", -APERTURE_UIPP / 2),
        Line(f"slicing error at the worse of +-{slicing_v * 1e3:g} mV", -slicing_ui(slice, eye.vref_v, slicing_v)),
    ]
    lines = [Line("half the eye width at the pad", eye.width_ui / 2),
             Line("sample offset, half the largest step", -offset)] + costs
    return lines, left_uipp(eye.width_ui, offset, [-line.ui for line in costs])


def select_arrivals(path=SELECT_ARRIVAL):
    """Latest select arrival after rclk in seconds by corner, from the table of flow/select_latency.py."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise link.MeasureError(f"missing select arrival table {path}")
    rows = list(csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#")))
    found = {}
    for row in rows:
        try:
            arrival = float(row["select_arrival_ns"]) * 1e-9
        except (KeyError, TypeError, ValueError):
            raise link.MeasureError(f"{path}: can't read the row {row}") from None
        if not arrival > 0 or row["corner"] in found:
            raise link.MeasureError(f"{path}: bad or repeated row {row}")
        found[row["corner"]] = arrival
    if not found:
        raise link.MeasureError(f"{path}: no rows")
    return found


def latency_bits(corner, path=SELECT_ARRIVAL):
    """Bits from an update's last bit to the step at the slicers: the logic bench's 11 bits, with the
    select at the rclk edge, and two bits for every ck period, or part of one, that the routed select
    takes after that edge, since phase_mux retimes it on ck. A slice of no corner in the table (the
    nominal and pole slices) takes the logic bench's figure alone."""
    arrivals = select_arrivals(path)
    if corner not in arrivals:
        return LOGIC_LATENCY_BITS
    return LOGIC_LATENCY_BITS + 2 * math.ceil(arrivals[corner] / PERIOD - 1e-9)


def tracking(slice, trim_a=None, trim_b=None, depth=2, update_bits=16, sj_uipp=LF_UIPP, sj_hz=LF_HZ, seed=1):
    """Low-frequency tracking at sj_uipp and sj_hz: the jitter's steepest slope against the loop's
    slew, and the closest approach of a tap C edge to a sample over a bit-by-bit loop run at the
    slice's loop latency, which is the line the check judges.

    The even-sample bound, the shorter interval less slope x (D M + latency), is kept beside it. It
    leaves out the phase step that the loop dithers over, the crossing spread at tap C and the odd
    samples on ckb, which no early/late pair watches and which see the ck/ckb skew uncorrected, so
    it lies well above the run's worst sample."""
    from model import loop

    chosen = frontend.chosen_codes(slice)
    trim_a = chosen[0] if trim_a is None else trim_a
    trim_b = chosen[1] if trim_b is None else trim_b
    slope = math.pi * sj_uipp * sj_hz * slice.ui_s
    step = float(np.mean(steps_ui(slice)))
    slew = step / (depth * update_bits)
    interval = min(interval_ui(slice, trim_a, trim_b))
    latency = latency_bits(slice.corner)
    even = interval - slope * (depth * update_bits + latency)
    trimmed = dataclasses.replace(slice, trim_a=trim_a, trim_b=trim_b)
    run = loop.run(trimmed, loop.run_periods(sj_hz, slice.ui_s), seed, sj_uipp=sj_uipp, sj_hz=sj_hz, depth=depth,
                   update_bits=update_bits)
    return {"slope_ui_per_bit": slope, "slew_ui_per_bit": slew, "interval_ui": interval,
            "latency_bits": latency, "even_bound_ui": even, "closest_approach_ui": run.worst_margin_ui,
            "holds": slew > slope and loop.passes(run)}
