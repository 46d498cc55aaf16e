#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice  # noqa: E402
from model.link import MeasureError, crossings  # noqa: E402
from model import codes as rules  # noqa: E402
from model.codes import worse_edge  # noqa: E402

UI = 625e-12
PATTERN = [0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 0]
START = 300e-12
EDGE = 60e-12
SOURCE_OHM = 600
CK_EDGE = 60e-12
CK_OHM = 200
STEP = "10p"
TAPS = ["v(tap_e)", "v(tap_c)", "v(tap_l)"]
EDGE_SLICERS = "xedge tap_e tap_l ref ck early late vdd 0 slicer_pair"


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


def deck(where, pairs, edge_slicers=EDGE_SLICERS, parts=("cells/delay_line.spice",)):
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

    return f"""{spice.include(*parts)}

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
xeven tap_c ref ck even even_b even_sn even_sp vdd 0 slicer
xodd tap_c ref ckb odd odd_b odd_sn odd_sp vdd 0 slicer
{edge_slicers}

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
    """Detection interval of one cell in UI: its rising or falling delay, whichever lies farther from 0.25 UI."""
    rising, falling = edge_delays(time, before, after, level)
    return worse_edge(rising / UI, falling / UI)


def choose_trim(rising_s, falling_s, target=0.25):
    """The code whose worse-edge interval lies nearest target, the lower code on a tie, by the model's
    rule; rising_s and falling_s hold the cell's delays in seconds at codes 0 to 3."""
    try:
        return rules.trim_code([value / UI for value in rising_s], [value / UI for value in falling_s], target)
    except (TypeError, ValueError) as error:
        raise MeasureError(str(error)) from None


def measure(folder, pairs, level):
    """Rising and falling delays of cells a and b, in seconds, for each pair of codes, from the runs' wrdata files."""
    found = {}
    for trim_a, trim_b in pairs:
        time, (tap_e, tap_c, tap_l) = read_taps(pathlib.Path(folder) / f"{tag(trim_a, trim_b)}.txt")
        found[trim_a, trim_b] = {"a": edge_delays(time, tap_e, tap_c, level),
                                 "b": edge_delays(time, tap_c, tap_l, level)}
    return found


def simulate(where, name, pairs, make_deck=deck):
    """Rising and falling delays of cells a and b, in seconds, and the line's supply power for each pair of codes.

    The pairs run in one ngspice session, with the codes changed by alter, so that a mismatch sample
    keeps its draw from one pair to the next.
    """
    log = spice.run(where, name, make_deck(where, pairs))
    found = measure(where.folder, pairs, where.vdd / 2)
    for pair in pairs:
        label = tag(*pair)
        current = spice.measures(log, [f"current_{label}"])[f"current_{label}"]
        found[pair]["power"] = -current * where.vdd
    return found


def search(where, run=simulate):
    """Cell a's table at equal codes, then cell b's table behind cell a at its chosen code.

    Cell b is measured again because cell a's output loads switch with its code and change the edge
    that drives cell b. Returns each cell's rising and falling tables in seconds, both trim codes and
    the runs at the chosen pair.
    """
    codes = range(rules.TRIM_CODES)
    runs = run(where, "delay_codes", [(code, code) for code in codes])
    rise_a = [runs[code, code]["a"][0] for code in codes]
    fall_a = [runs[code, code]["a"][1] for code in codes]
    trim_a = choose_trim(rise_a, fall_a)

    runs.update(run(where, "delay_trim_b", [(trim_a, code) for code in codes if code != trim_a]))
    rise_b = [runs[trim_a, code]["b"][0] for code in codes]
    fall_b = [runs[trim_a, code]["b"][1] for code in codes]
    trim_b = choose_trim(rise_b, fall_b)
    return {"a": (rise_a, fall_a), "b": (rise_b, fall_b), "trim_a": trim_a, "trim_b": trim_b,
            "chosen": runs[trim_a, trim_b]}


def trim_codes(where):
    """Trim codes of cells a and b nearest 0.25 UI on their worse edges at this corner."""
    found = search(where)
    return found["trim_a"], found["trim_b"]


def model_inputs(where):
    """Delays of cells a and b at codes 0 to 3, loaded as in the line, and the chosen trim codes."""
    found = search(where)
    return {"delay_a_rise_s": found["a"][0], "delay_a_fall_s": found["a"][1],
            "delay_b_rise_s": found["b"][0], "delay_b_fall_s": found["b"][1],
            "trim_a": found["trim_a"], "trim_b": found["trim_b"]}


def main():
    where = spice.corner()
    found = search(where)
    for cell in ("a", "b"):
        for code, (rise, fall) in enumerate(zip(*found[cell])):
            print(f"interval_{cell}_code{code}_ui = {worse_edge(rise / UI, fall / UI):.4f}")
            print(f"interval_{cell}_code{code}_rise_ui = {rise / UI:.4f}")
            print(f"interval_{cell}_code{code}_fall_ui = {fall / UI:.4f}")
    chosen = found["chosen"]
    for cell in ("a", "b"):
        print(f"interval_ui = {worse_edge(chosen[cell][0] / UI, chosen[cell][1] / UI):.4f}")
    print(f"trim_a = {found['trim_a']}")
    print(f"trim_b = {found['trim_b']}")
    print(f"line_power_uw = {chosen['power'] * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"delay: {error}")
