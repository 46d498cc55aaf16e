#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import delay as line  # noqa: E402
from bench import spice  # noqa: E402
from model.codes import worse_edge  # noqa: E402
from model.link import MeasureError  # noqa: E402

UI = line.UI


def deck(where, pairs):
    vdd = where.vdd
    stop = line.START + (len(line.PATTERN) + 0.5) * UI
    ck_delay = line.START + 0.75 * UI - line.CK_EDGE / 2
    static = "\n".join(f"v{node} {node}_set 0 {level}\nr{node} {node}_set {node} 1k"
                       for node, level in line.code_levels(where, *pairs[0]).items())

    runs = []
    for trim_a, trim_b in pairs:
        runs += [f"alter v{node} dc = {level}" for node, level in line.code_levels(where, trim_a, trim_b).items()]
        runs += [f"tran {line.STEP} {stop:.5e}", f"wrdata {line.tag(trim_a, trim_b)}.txt {' '.join(line.TAPS)}"]
    control = "\n".join(runs)

    return f"""{spice.include("cells/delay_line.spice", "cells/slicer.spice")}

* supply
vdd vdd 0 {{vdd}}

* rx_amp output buffer, as the line bench drives tap e
vdata data 0 pwl({line.data_pwl(line.PATTERN, vdd)})
rdata data tap_e {line.SOURCE_OHM}

* clocks and reference, timed as in the line bench
vck ck_source 0 pulse(0 {vdd} {ck_delay:.5e} {line.CK_EDGE} {line.CK_EDGE} {UI - line.CK_EDGE:.5e} {2 * UI:.5e})
rck ck_source ck {line.CK_OHM}
vckb ckb_source 0 pulse(0 {vdd} {ck_delay + UI:.5e} {line.CK_EDGE} {line.CK_EDGE} {UI - line.CK_EDGE:.5e} {2 * UI:.5e})
rckb ckb_source ckb {line.CK_OHM}
vref ref_source 0 {vdd / 2}
rref ref_source ref 1k
cref ref 0 1p

* trim codes
{static}

* line, with cell b the one under test
xline tap_e tap_c tap_l t0a t1a t0b t1b vdd 0 delay_line

* the slice's slicer inputs on the taps: early, even, odd and late
xearly tap_e ref ck early early_b early_sn early_sp vdd 0 slicer
xeven tap_c ref ck even even_b even_sn even_sp vdd 0 slicer
xodd tap_c ref ckb odd odd_b odd_sn odd_sp vdd 0 slicer
xlate tap_l ref ck late late_b late_sn late_sp vdd 0 slicer

.control
{control}
.endc
"""


def measure(folder, pairs, level):
    """Rising and falling delays of cells a and b, in seconds, for each pair of codes, from the runs' wrdata files."""
    found = {}
    for trim_a, trim_b in pairs:
        time, (tap_e, tap_c, tap_l) = line.read_taps(pathlib.Path(folder) / f"{line.tag(trim_a, trim_b)}.txt")
        found[trim_a, trim_b] = {"a": line.edge_delays(time, tap_e, tap_c, level),
                                 "b": line.edge_delays(time, tap_c, tap_l, level)}
    return found


def simulate(where, name, pairs):
    spice.run(where, name, deck(where, pairs))
    return measure(where.folder, pairs, where.vdd / 2)


def interval(delays):
    """Detection interval in UI of one cell from its rising and falling delays in seconds: the edge farther from 0.25 UI."""
    rising, falling = delays
    return worse_edge(rising / UI, falling / UI)


def main():
    where = spice.corner()
    found = line.search(where, simulate)
    for code, delays in enumerate(zip(*found["b"])):
        print(f"interval_code{code}_ui = {interval(delays):.4f}")
        print(f"rise_code{code}_ui = {delays[0] / UI:.4f}")
        print(f"fall_code{code}_ui = {delays[1] / UI:.4f}")
    chosen = found["chosen"]
    print(f"interval_ui = {interval(chosen['b']):.4f}")
    print(f"rise_ui = {chosen['b'][0] / UI:.4f}")
    print(f"fall_ui = {chosen['b'][1] / UI:.4f}")
    print(f"trim = {found['trim_b']}")
    print(f"driver_interval_ui = {interval(chosen['a']):.4f}")
    print(f"driver_trim = {found['trim_a']}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"delay_block: {error}")
