#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import delay as line  # noqa: E402
from bench import spice  # noqa: E402
from model.codes import worse_edge  # noqa: E402
from model.link import MeasureError  # noqa: E402

UI = line.UI


# the block's configuration lists delay_cell alone, so the early and late slicers are schematic slicers
EDGE_SLICERS = """xearly tap_e ref ck early early_b early_sn early_sp vdd 0 slicer
xlate tap_l ref ck late late_b late_sn late_sp vdd 0 slicer"""


def deck(where, pairs):
    return line.deck(where, pairs, edge_slicers=EDGE_SLICERS, parts=("cells/delay_line.spice", "cells/slicer.spice"))


def simulate(where, name, pairs):
    return line.simulate(where, name, pairs, make_deck=deck)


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
