import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
LEAVES = {"pad_esd", "drv_leg_pd", "drv_leg_pu", "bias", "vref_dac", "rx_filter", "rx_amp", "delay_cell", "slicer",
          "slicer_pair", "phase_mux", "div4", "deser4"}
BEHAVIOURAL = re.compile(r"(?i)^[befghasw]")


def cards(path):
    """Element cards with continuation lines joined, comments and control lines dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = re.split(r"\s[;$]\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [card for card in joined if not card.startswith(".")]


def offending(path):
    leaf = path.stem in LEAVES
    found = []
    for card in cards(path):
        name = card.split()[0]
        if BEHAVIOURAL.match(name):
            found.append(card)
        elif name[0] in "vViIrRlLtToOuUyY":
            found.append(card)
        elif name[0] in "cC" and (leaf or not name.lower().startswith("cw_")):
            found.append(card)
        elif name[0] in "mM":
            found.append(card)
        elif name[0] in "xX" and re.search(r"sky130_fd_pr__[np]fet", card):
            if not all(re.search(rf"\b{key}\s*=", card) for key in ("ad", "as", "pd", "ps")):
                found.append(card)
    return found


def test_cells_exist():
    assert {path.stem for path in CELLS} >= LEAVES


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_cell_holds_only_kit_devices(path):
    assert offending(path) == []


@pytest.mark.parametrize("card, bad", [
    ("bgain out 0 v = v(in)", True),
    ("e1 out 0 in 0 10", True),
    ("aflop d clk q dff", True),
    ("s1 a b c d sw", True),
    ("r1 a b 1k", True),
    ("cw_load tap 0 10f", False),
    ("c1 tap 0 10f", True),
    ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15", True),
    ("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58", False),
])
def test_rule_catches_behavioural_cards(tmp_path, card, bad):
    path = tmp_path / "parent.spice"
    path.write_text(f".subckt parent a b\n{card}\n.ends\n")
    assert bool(offending(path)) is bad


def test_wire_load_not_allowed_in_leaf(tmp_path):
    path = tmp_path / "slicer.spice"
    path.write_text(".subckt slicer a\ncw_load a 0 10f\n.ends\n")
    assert offending(path)
