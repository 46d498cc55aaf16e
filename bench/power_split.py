"""Supply power of each block of rx_slice, measured in the lane's own deck."""

from bench import spice
from model import link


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


def write_split(folder):
    """The split rx_slice written into the bench's folder, and its blocks' names."""
    text, sources = split_slice((spice.ROOT / "cells/rx_slice.spice").read_text())
    path = folder / "rx_slice_split.spice"
    path.write_text(text)
    return path, sources


def charges(log, sources):
    """Each block's charge from vdd over the lane's window, from the q_NAME measures of its log."""
    found = spice.measures(log, [f"q_{name}" for name in sources])
    return {name: found[f"q_{name}"] for name in sources}


def block_powers(charges, total_charge, vdd, seconds):
    """Each block's power in W, largest first, from its charge into the block and the vdd source's charge.

    The source's charge is negative when drawn. The blocks must add up to it within 1%.
    """
    if seconds <= 0:
        raise link.MeasureError(f"power over {seconds} s")
    total = -total_charge * vdd / seconds
    parts = {name: charge * vdd / seconds for name, charge in charges.items()}
    if not total > 0 or abs(sum(parts.values()) - total) > 0.01 * total:
        raise link.MeasureError(f"block powers add to {sum(parts.values()):.4e} W against {total:.4e} W from vdd")
    return dict(sorted(parts.items(), key=lambda item: -item[1]))
