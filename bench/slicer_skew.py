#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice  # noqa: E402
from bench.phase import clock_input  # noqa: E402
from model.link import MeasureError  # noqa: E402

UI = 625e-12
PERIOD = 2 * UI
FIRST = 200e-12
TRIAL = FIRST + PERIOD
CK_EDGE = 60e-12
CK_OHM = 200
DATA_EDGE = 60e-12
DATA_OHM = 600
SPAN = 150e-12
STEPS = 13
SLICERS = ("early", "late")
EDGES = {"rise": (0, 1), "fall": (1, 0)}


def decision(level, vdd):
    """1 for an output above vdd/2, 0 below it; a level that no output can reach fails.

    A run near the sampling instant may still be resolving when it is read, and its level on either
    side of vdd/2 is the bit that the deserialiser would take.
    """
    if not 0 < vdd:
        raise MeasureError(f"supply {vdd} V is not positive")
    if not -0.2 * vdd < level < 1.2 * vdd:
        raise MeasureError(f"output at {level} V of {vdd:.3f} V is no output level")
    return int(level > vdd / 2)


def bisect(simulate, low, high, steps=STEPS):
    """Sampling instant of each slicer: the data-edge offset at which its decision flips, in seconds.

    simulate(offset) returns, for each slicer, whether the decision took the new data when the data
    edge lay offset after the clock edge. The new data must be taken at low and missed at high. Each
    step halves every slicer's bracket, and an offset that two slicers need at the same step is
    simulated once.
    """
    if not low < high or steps < 1:
        raise MeasureError(f"bracket {low} to {high} with {steps} steps is no search")
    ends = {offset: simulate(offset) for offset in (low, high)}
    names = list(ends[low])
    if set(ends[high]) != set(names) or not names:
        raise MeasureError("the bracket's two runs name different slicers")
    for name in names:
        if not ends[low][name] or ends[high][name]:
            raise MeasureError(f"{name} does not flip between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    brackets = {name: [low, high] for name in names}
    for _ in range(steps):
        middles = {name: (bracket[0] + bracket[1]) / 2 for name, bracket in brackets.items()}
        results = {offset: simulate(offset) for offset in sorted(set(middles.values()))}
        for name, middle in middles.items():
            brackets[name][0 if results[middle][name] else 1] = middle
    return {name: (bracket[0] + bracket[1]) / 2 for name, bracket in brackets.items()}


def skew_ui(instants):
    """Largest early-to-late difference over the data edges, in UI; instants maps each edge to both slicers' instants."""
    if not instants:
        raise MeasureError("no data edge was measured")
    worst = 0.0
    for edge, pair in instants.items():
        missing = [name for name in SLICERS if name not in pair]
        if missing:
            raise MeasureError(f"{edge} edge has no instant for {', '.join(missing)}")
        worst = max(worst, abs(pair["early"] - pair["late"]) / UI)
    return worst


def data_pwl(offset, old, new, vdd):
    """Data that holds old through the first clock edge and moves to new with its centre offset after the second."""
    centre = TRIAL + offset
    points = [(0.0, old), (centre - DATA_EDGE / 2, old), (centre + DATA_EDGE / 2, new)]
    return " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)


def deck(where, offset, old, new):
    vdd = where.vdd
    clock = f"pulse(0 {vdd} {FIRST - CK_EDGE / 2:.6e} {CK_EDGE:g} {CK_EDGE:g} {UI - CK_EDGE:.6e} {PERIOD:.6e})"
    deser4 = clock_input((spice.ROOT / "cells/deser4.spice").read_text(), "deser4", "d")
    return f"""{spice.include("cells/bias.spice")}
{deser4}

* supplies
vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}

* one data source behind equal resistances, as the delay line's taps drive the pair
vdata data_source 0 pwl({data_pwl(offset, old, new, vdd)})
rdata_e data_source ine {DATA_OHM}
rdata_l data_source inl {DATA_OHM}

* reference from the slice's bias divider
xbias ref vhalfq nbias vdd vddq 0 bias

* clock
vclk clk_source 0 {clock}
rclk clk_source clk {CK_OHM}

* pair and the data inputs of its deserialisers
xpair ine inl ref clk oute outl vdd 0 slicer_pair
xdes_early oute vdd 0 deser4_d_input
xdes_late outl vdd 0 deser4_d_input

.control
tran 1p {TRIAL + UI + CK_EDGE:.6e}
* outputs read at the falling clock edge, where the deserialisers' master stages close
meas tran early_first find v(oute) at={FIRST + UI:.6e}
meas tran late_first find v(outl) at={FIRST + UI:.6e}
meas tran early_trial find v(oute) at={TRIAL + UI:.6e}
meas tran late_trial find v(outl) at={TRIAL + UI:.6e}
.endc
"""


def decisions(log, vdd, old, new):
    """Whether each slicer took the new data, from the output levels that one run's log holds.

    Each slicer must have decided old at the first clock edge, so that the trial edge starts from a
    known state.
    """
    names = [f"{slicer}_{moment}" for slicer in SLICERS for moment in ("first", "trial")]
    try:
        levels = spice.measures(log, names)
    except (spice.SimulationError, ValueError) as error:
        raise MeasureError(str(error)) from None
    taken = {}
    for slicer in SLICERS:
        if decision(levels[f"{slicer}_first"], vdd) != old:
            raise MeasureError(f"{slicer} did not decide {old} at the first clock edge")
        taken[slicer] = decision(levels[f"{slicer}_trial"], vdd) == new
    return taken


def trial(where, edge, offset, count):
    """Whether each slicer took the new data when the data edge lay offset after the trial clock edge."""
    old, new = EDGES[edge]
    name = f"{edge}_{count:02d}"
    log = spice.run(where, name, deck(where, offset, old, new))
    try:
        return decisions(log, where.vdd, old, new)
    except MeasureError as error:
        raise MeasureError(f"run {name}: {error}") from None


def instants_of(where, edge):
    """Both slicers' sampling instants for one data edge, each run numbered in the order made."""
    runs = []

    def simulate(offset):
        runs.append(offset)
        return trial(where, edge, offset, len(runs))

    return bisect(simulate, -SPAN, SPAN)


def main():
    where = spice.corner()
    instants = {edge: instants_of(where, edge) for edge in EDGES}
    for edge, pair in instants.items():
        for slicer in SLICERS:
            print(f"instant_{slicer}_{edge}_ps = {pair[slicer] * 1e12:.3f}")
    print(f"skew_ui = {skew_ui(instants):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"slicer_skew: {error}")
