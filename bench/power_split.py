#!/usr/bin/env python3
"""Supply power of each block of rx_slice in a short lane at the corner, with the lane's codes."""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import lane, spice  # noqa: E402
from model import link  # noqa: E402

SPLIT_BITS = 96


def split_slice(text):
    """rx_slice with each block's vdd pin on its own zero-volt source from vdd, and the source names by block.

    Only instance lines change, so the devices and their order stay as in the cell.
    """
    sources, lines = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "vdd" in words[:-1]:
            name = words[0].lower()
            words = [f"vdd_{name}" if word == "vdd" else word for word in words]
            sources.append(name)
            lines.append(" ".join(words))
            lines.append(f"vsplit_{name} vdd vdd_{name} 0")
        else:
            lines.append(line)
    if not sources:
        raise spice.SimulationError("rx_slice has no instance on vdd to split")
    return "\n".join(lines) + "\n", sources


def charges(log, sources):
    names = [f"q_{name}" for name in sources] + ["q_total", "q_vddq_rx"]
    return spice.measures(log, names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("codes", help="odt,vref,trim_a,trim_b,phase as the lane printed them")
    parser.add_argument("--bits", type=int, default=SPLIT_BITS)
    args = parser.parse_args()
    where = spice.corner()
    codes = lane.Codes(*[int(word) for word in args.codes.split(",")])

    text, sources = split_slice((spice.ROOT / "cells/rx_slice.spice").read_text())
    split = where.folder / "rx_slice_split.spice"
    split.write_text(text)

    bits = link.prbs7(args.bits)
    stop = lane.START + args.bits * lane.UI + 2e-9
    start, end, sent = lane.window(args.bits)
    body = lane.deck(where, "long", codes, bits, stop, ["v(pad)"], "power_split.txt")
    body = body.replace(f".include {spice.ROOT / 'cells/rx_slice.spice'}", f".include {split}")
    currents = " ".join(f"i(v.xdq.xrx.vsplit_{name})" for name in sources)
    body = body.replace("i(vdd_rx) i(vddq_rx) i(vddq)", f"i(vdd_rx) i(vddq_rx) i(vddq) {currents}", 1)
    measures = "\n".join(f"meas tran q_{name} integ i(v.xdq.xrx.vsplit_{name}) from={start:.4e} to={end:.4e}"
                         for name in sources)
    body = body.replace("rusage trantime", f"{measures}\n"
                        f"meas tran q_total integ i(vdd_rx) from={start:.4e} to={end:.4e}\n"
                        f"meas tran q_vddq_rx integ i(vddq_rx) from={start:.4e} to={end:.4e}\n"
                        "rusage trantime", 1)
    if f".include {split}" not in body:
        raise spice.SimulationError("the lane deck no longer includes cells/rx_slice.spice, so no block was split")
    found = charges(spice.run(where, "power_split", body), sources)

    seconds = end - start
    total = -found["q_total"] * where.vdd / seconds
    parts = {name: found[f"q_{name}"] * where.vdd / seconds for name in sources}
    if abs(sum(parts.values()) - total) > 0.01 * abs(total):
        raise link.MeasureError(f"block powers add to {sum(parts.values()):.4e} W against {total:.4e} W from vdd")
    print(f"bits = {sent}")
    for name, watts in sorted(parts.items(), key=lambda item: -item[1]):
        print(f"{name}_uw = {watts * 1e6:.1f}  ({watts * lane.UI * 1e12:.4f} pJ/bit)")
    print(f"vdd_total_uw = {total * 1e6:.1f}  ({total * lane.UI * 1e12:.4f} pJ/bit)")
    print(f"vddq_rx_uw = {-found['q_vddq_rx'] * where.vddq / seconds * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, link.MeasureError) as error:
        print(f"power split failed: {error}", file=sys.stderr)
        sys.exit(1)
