import dataclasses
import math

import numpy as np
import pytest

from bench import delay
from model import frontend
from model.codes import trim_code, worse_edge
from model.params import Slice

UI = 625e-12


@pytest.mark.parametrize("rising, falling, expected", [
    (0.20, 0.28, 0.20), (0.28, 0.20, 0.20),
    (0.22, 0.31, 0.31), (0.31, 0.22, 0.31),
    (0.20, 0.30, 0.20), (0.30, 0.20, 0.20),
])
def test_worse_edge_in_both_orders(rising, falling, expected):
    assert worse_edge(rising, falling) == expected


RISE = [0.16, 0.20, 0.245, 0.29]
FALL = [0.22, 0.27, 0.29, 0.33]


@pytest.mark.parametrize("rising, falling", [(RISE, FALL), (FALL, RISE)])
def test_trim_follows_the_worse_edge(rising, falling):
    # the mean of the two edges would take code 1 (0.235 UI against 0.2675 UI at code 2)
    assert trim_code(rising, falling) == 2


@pytest.mark.parametrize("table, code", [
    ([0.166, 0.204, 0.252, 0.299], 2),
    ([0.20, 0.24, 0.27, 0.30], 1),
    ([0.20, 0.23, 0.26, 0.30], 2),
    ([0.10, 0.12, 0.14, 0.16], 3),
    ([0.30, 0.35, 0.40, 0.45], 0),
])
def test_equal_edges_take_the_nearest_code(table, code):
    assert trim_code(table, table) == code


def test_tie_takes_the_lower_code():
    assert trim_code([0.125, 0.1875, 0.3125, 0.375], [0.125, 0.1875, 0.3125, 0.375]) == 1
    assert trim_code([0.1875, 0.3125, 0.4375, 0.5], [0.1875, 0.3125, 0.4375, 0.5]) == 0


def test_target_moves_the_choice():
    table = [0.166, 0.204, 0.252, 0.299]
    assert trim_code(table, table, target=0.2) == 1
    assert trim_code(table, table, target=0.3) == 3


@pytest.mark.parametrize("rising, message", [
    ([0.299, 0.252, 0.204, 0.166], "rising delays do not rise"),
    ([0.20, 0.24, 0.24, 0.30], "rising delays do not rise"),
    ([0.20, None, 0.27, 0.30], "rising interval at code 1"),
    ([0.20, math.nan, 0.27, 0.30], "rising interval at code 1"),
    ([0.20, "0.24", 0.27, 0.30], "rising interval at code 1"),
    ([0.20, -0.24, 0.27, 0.30], "rising interval at code 1"),
    ([0.20, True, 0.27, 0.30], "rising interval at code 1"),
    ([0.20, 0.24, 0.27], "3 entries"),
])
def test_bad_table_fails(rising, message):
    with pytest.raises(ValueError, match=message):
        trim_code(rising, FALL)
    with pytest.raises(ValueError, match=message.replace("rising", "falling")):
        trim_code(FALL, rising)


def test_delay_bench_uses_the_same_rule():
    assert delay.choose_trim([value * UI for value in RISE], [value * UI for value in FALL]) == trim_code(RISE, FALL)
    assert delay.worse_edge is worse_edge


def line(calls):
    """Runs in which cell A's delays depend on its own code and cell B's on both codes. Cell B at equal
    codes would choose code 1 (0.295 UI rising), behind cell A at code 2 it chooses code 0."""
    def run(where, name, pairs):
        calls.append(name)
        found = {}
        for code_a, code_b in pairs:
            a = np.array([0.17, 0.205, 0.24, 0.275])[code_a] * UI
            b = (0.20 + 0.04 * code_b + 0.02 * code_a) * UI
            found[code_a, code_b] = {"a": (a, a + 0.03 * UI), "b": (b + 0.035 * UI, b - 0.035 * UI),
                                     "power": 1e-4}
        return found
    return run


def test_model_trims_match_the_delay_bench():
    calls = []
    found = delay.search(None, line(calls))
    tables = {"delay_a_rise_s": found["a"][0], "delay_a_fall_s": found["a"][1],
              "delay_b_rise_s": found["b"][0], "delay_b_fall_s": found["b"][1]}
    slice = dataclasses.replace(Slice.nominal(), trim_a=None, trim_b=None, **tables)
    assert calls == ["delay_codes", "delay_trim_b"]
    assert frontend.chosen_codes(slice)[:2] == (found["trim_a"], found["trim_b"])
    # cell B's table is the one behind cell A's chosen code, so B's code follows A's
    assert found["trim_a"] == 2
    assert found["trim_b"] == 0
