#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice  # noqa: E402
from model.link import MeasureError, crossings  # noqa: E402

PERIOD = 1.25e-9
UI = PERIOD / 2
EDGE = 50e-12
START = 1e-9
CLOCK_OHM = 200
DATA_OHM = 600
DATA_LAG = 150e-12
CYCLES = 6
CASES = [("full", None), ("10mv", 0.01)]
VECTORS = ["v(clk)", "v(outp)"]


def bits():
    """Decision expected at each clock edge: alternating, so that the output toggles every cycle."""
    return [(case, index % 2) for case, _ in CASES for index in range(CYCLES)]


def data_pwl(vdd):
    """Slicer input for each clock edge, changed while the clock is low."""
    levels = []
    for case, bit in bits():
        overdrive = dict(CASES)[case]
        if overdrive is None:
            levels.append(vdd * bit)
        else:
            levels.append(vdd / 2 + (overdrive if bit else -overdrive))
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        change = START + (index - 1) * PERIOD + UI + DATA_LAG
        points += [(change, levels[index - 1]), (change + EDGE, levels[index])]
    return " ".join(f"{time:.5e} {value:.5g}" for time, value in points)


def deck(where):
    vdd = where.vdd
    stop = START + (len(bits()) - 1) * PERIOD + UI
    clock = f"pulse(0 {vdd} {START - EDGE / 2:.5e} {EDGE:g} {EDGE:g} {UI - EDGE:.5e} {PERIOD:.5e})"
    return f"""* supplies
vdd vdd 0 {{vdd}}

* clock, data and reference
* Both inputs see the same source impedance. With the reference decoupled instead, clock kickback
* pulls the data 15 mV below it at ss and a 10 mV input is decided wrong.
vclk clk_source 0 {clock}
rclk clk_source clk {CLOCK_OHM}
vdes_ck des_ck_source 0 {clock}
rdes_ck des_ck_source des_ck {CLOCK_OHM}
vdata data_source 0 pwl({data_pwl(vdd)})
rdata data_source data {DATA_OHM}
vref ref_source 0 {{vdd / 2}}
rref ref_source ref {DATA_OHM}
vrclk rclk_source 0 0
rrclk rclk_source rclk 1k

* slicer and its lane load
xslicer data ref clk outp outn sn sp vdd 0 slicer
xdes outp des_ck rclk q0 q1 q2 q3 vdd 0 deser4
cw_outp outp 0 5f

.control
option klu
tran 2p {stop:.5e}
wrdata slicer.txt {' '.join(VECTORS)}
.endc
"""


def read_waves(path):
    """Time, clock and output voltages from the bench's wrdata file."""
    try:
        return spice.wrdata(path, len(VECTORS))
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric wrdata file: {error}") from None


def decisions(time, clock, output, level, expected, skip=1):
    """Time from each clock rising edge to the output's crossing of level, in seconds.

    expected holds the decision due at each clock edge. The output must cross once, the right way,
    while the clock is high; a missing, late or wrong decision fails. The first `skip` edges only
    set the output's state.
    """
    edges, senses = crossings(time, clock, level)
    edges = edges[senses > 0]
    if len(edges) != len(expected):
        raise MeasureError(f"{len(edges)} clock edges for {len(expected)} decisions")
    moments, directions = crossings(time, output, level)
    result = []
    for index, (edge, bit) in enumerate(zip(edges, expected)):
        inside = (moments > edge) & (moments < edge + UI)
        if index < skip:
            continue
        if np.count_nonzero(inside) != 1:
            raise MeasureError(f"the output crosses {np.count_nonzero(inside)} times after clock edge {index}")
        if directions[inside][0] != (1 if bit else -1):
            raise MeasureError(f"wrong decision at clock edge {index}: expected {bit}")
        result.append(moments[inside][0] - edge)
    return np.array(result)


def slowest(times, labels):
    """The longest decision time for each label."""
    times = np.asarray(times, dtype=float)
    labels = np.asarray(labels)
    if times.shape != labels.shape or not len(times):
        raise MeasureError(f"{len(times)} decision times for {len(labels)} labels")
    return {label: float(times[labels == label].max()) for label in dict.fromkeys(labels.tolist())}


def main():
    where = spice.corner()
    spice.run(where, "slicer", deck(where))
    time, (clock, output) = read_waves(where.folder / "slicer.txt")
    schedule = bits()
    times = decisions(time, clock, output, where.vdd / 2, [bit for _, bit in schedule])
    for case, value in slowest(times, [case for case, _ in schedule][1:]).items():
        print(f"decision_{case}_ps = {value * 1e12:.1f}")
    edges = [f"{case}_{'rise' if bit else 'fall'}" for case, bit in schedule][1:]
    for label, value in slowest(times, edges).items():
        print(f"decision_{label}_ps = {value * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"slicer: {error}")
