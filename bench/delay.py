#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice  # noqa: E402
from model.link import MeasureError, crossings  # noqa: E402
from model import codes as rules  # noqa: E402

UI = 625e-12
PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0]
START = 300e-12
EDGE = 60e-12
SOURCE_OHM = 600
CK_EDGE = 60e-12
CK_OHM = 200
STEP = "10p"
TAPS = ["v(tap_e)", "v(tap_c)", "v(tap_l)"]


def data_pwl(bits, high):
    points = [(0.0, high * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = START + index * UI
            points += [(edge - EDGE / 2, high * bits[index - 1]), (edge + EDGE / 2, high * bits[index])]
    return " ".join(f"{time:.5e} {value:.4g}" for time, value in points)


def code_levels(where, trim_a, trim_b):
    bits = {"t0a": trim_a & 1, "t1a": trim_a >> 1, "t0b": trim_b & 1, "t1b": trim_b >> 1}
    return {node: where.vdd * bit for node, bit in bits.items()}


def tag(trim_a, trim_b):
    return f"a{trim_a}_b{trim_b}"


def deck(where, pairs):
    vdd = where.vdd
    stop = START + (len(PATTERN) + 0.5) * UI
    # ck rises half a UI after the data edge reaches tap c, as in a locked lane, so that slicer
    # kickback lands away from the crossings that are measured
    ck_delay = START + 0.75 * UI - CK_EDGE / 2
    static = "\n".join(f"v{node} {node}_set 0 {level}\nr{node} {node}_set {node} 1k"
                       for node, level in code_levels(where, *pairs[0]).items())

    runs = []
    for trim_a, trim_b in pairs:
        runs += [f"alter v{node} dc = {level}" for node, level in code_levels(where, trim_a, trim_b).items()]
        runs += [f"tran {STEP} {stop:.5e}",
                 f"wrdata {tag(trim_a, trim_b)}.txt {' '.join(TAPS)}",
                 f"meas tran current_{tag(trim_a, trim_b)} avg i(vline) from={START:.5e} to={stop:.5e}"]
    control = "\n".join(runs)

    return f"""{spice.include("cells/delay_line.spice")}

* supplies
vdd vdd 0 {{vdd}}
vline line_vdd 0 {{vdd}}

* rx_amp output buffer
* 600 ohm behind a 60 ps ramp gives tap e the edge of rx_amp's 1.5/3 um output inverter, about 36 ps from 20 to 80%
vdata data 0 pwl({data_pwl(PATTERN, vdd)})
rdata data tap_e {SOURCE_OHM}

* clocks and reference
vck ck_source 0 pulse(0 {vdd} {ck_delay:.5e} {CK_EDGE} {CK_EDGE} {UI - CK_EDGE:.5e} {2 * UI:.5e})
rck ck_source ck {CK_OHM}
vckb ckb_source 0 pulse(0 {vdd} {ck_delay + UI:.5e} {CK_EDGE} {CK_EDGE} {UI - CK_EDGE:.5e} {2 * UI:.5e})
rckb ckb_source ckb {CK_OHM}
vref ref_source 0 {vdd / 2}
rref ref_source ref 1k
cref ref 0 1p

* trim codes
{static}

* line and slicers
xline tap_e tap_c tap_l t0a t1a t0b t1b line_vdd 0 delay_line
xeven tap_c ref ck even even_b vdd 0 slicer
xodd tap_c ref ckb odd odd_b vdd 0 slicer
xedge tap_e tap_l ref ck early late vdd 0 slicer_pair

.control
{control}
.endc
"""


def read_taps(path):
    """Time and the tap e, c and l voltages from the bench's wrdata file."""
    try:
        return spice.wrdata(path, len(TAPS))
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric wrdata file: {error}") from None


def edge_delays(time, before, after, level):
    """Mean rising and mean falling delay, in seconds, from the crossings of one tap to those of the next.

    Each crossing of `before` must be followed by exactly one crossing of `after` in the same direction
    before `before` crosses again.
    """
    first, first_sense = crossings(time, before, level)
    second, second_sense = crossings(time, after, level)
    if len(first) != len(second):
        raise MeasureError(f"{len(first)} crossings before the cell but {len(second)} after it")
    if len(first) == 0:
        raise MeasureError("no crossing at either tap")
    if np.any(second <= first) or np.any(second[:-1] >= first[1:]):
        raise MeasureError("an output crossing does not fall between its input crossing and the next one")
    if np.any(second_sense != first_sense):
        raise MeasureError("an output edge runs the opposite way to its input edge")
    delay = second - first
    rising = delay[first_sense > 0]
    falling = delay[first_sense < 0]
    if len(rising) == 0 or len(falling) == 0:
        raise MeasureError("the taps need at least one rising and one falling edge")
    return float(rising.mean()), float(falling.mean())


def interval_ui(time, before, after, level):
    """Detection interval of one cell: the mean of its rising and falling delays, in UI."""
    rising, falling = edge_delays(time, before, after, level)
    return (rising + falling) / 2 / UI


def simulate(where, name, pairs):
    """Intervals of cells a and b, in UI, and the line's supply power for each pair of codes.

    The pairs run in one ngspice session, with the codes changed by alter, so that a mismatch sample
    keeps its draw from one pair to the next.
    """
    log = spice.run(where, name, deck(where, pairs))
    level = where.vdd / 2
    found = {}
    for trim_a, trim_b in pairs:
        label = tag(trim_a, trim_b)
        time, (tap_e, tap_c, tap_l) = read_taps(where.folder / f"{label}.txt")
        current = spice.measures(log, [f"current_{label}"])[f"current_{label}"]
        found[trim_a, trim_b] = (interval_ui(time, tap_e, tap_c, level), interval_ui(time, tap_c, tap_l, level),
                                 -current * where.vdd)
    return found


def search(where):
    """Cell a's table at equal codes, then cell b's table behind cell a at its chosen code.

    Cell b is measured again because cell a's output loads switch with its code and change the edge
    that drives cell b, by up to half a step.
    """
    runs = simulate(where, "delay_codes", [(code, code) for code in range(rules.TRIM_CODES)])
    table_a = [runs[code, code][0] for code in range(rules.TRIM_CODES)]
    trim_a = rules.trim_code(table_a)

    runs.update(simulate(where, "delay_trim_b", [(trim_a, code) for code in range(rules.TRIM_CODES) if code != trim_a]))
    table_b = [runs[trim_a, code][1] for code in range(rules.TRIM_CODES)]
    trim_b = rules.trim_code(table_b)
    return table_a, table_b, trim_a, trim_b, runs[trim_a, trim_b]


def trim_codes(where):
    """Trim codes of cells a and b nearest 0.25 UI at this corner."""
    _, _, trim_a, trim_b, _ = search(where)
    return trim_a, trim_b


def main():
    where = spice.corner()
    table_a, table_b, trim_a, trim_b, (interval_a, interval_b, power) = search(where)
    for cell, table in (("a", table_a), ("b", table_b)):
        for code, value in enumerate(table):
            print(f"interval_{cell}_code{code}_ui = {value:.4f}")
    print(f"interval_ui = {interval_a:.4f}")
    print(f"interval_ui = {interval_b:.4f}")
    print(f"trim_a = {trim_a}")
    print(f"trim_b = {trim_b}")
    print(f"line_power_uw = {power * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"delay: {error}")
