import importlib.util
import pathlib

import pytest

from bench import lane, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "vref"


def generator():
    spec = importlib.util.spec_from_file_location("generate_vref_dac", ROOT / "cells" / "generate_vref_dac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_writes_the_committed_netlist():
    assert generator().netlist() == (ROOT / "cells" / "vref_dac.spice").read_text()


def test_table_rises_over_all_codes():
    levels = lane.parse_vref((CASES / "table_tt.log").read_text())
    assert len(levels) == 64
    assert all(high > low for low, high in zip(levels, levels[1:]))
    # 0.40 to 0.95 vddq at 1.8 v, about 15.7 mv a step
    assert levels[0] == pytest.approx(0.72, abs=0.01) and levels[63] == pytest.approx(1.71, abs=0.01)


@pytest.mark.parametrize("name, words", [("table_swapped.log", "does not rise at codes [21]"),
                                         ("table_garbled.log", "not a code and a level")])
def test_garbled_table_fails(name, words):
    with pytest.raises(spice.SimulationError, match=words.replace("[", r"\[").replace("]", r"\]")):
        lane.parse_vref((CASES / name).read_text())
