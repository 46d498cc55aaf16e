import math

import numpy as np
import pytest

from model import codes
from model.codes import trim_code


@pytest.mark.parametrize("table, code", [
    ([0.166, 0.204, 0.252, 0.299], 2),
    ([0.20, 0.24, 0.27, 0.30], 1),
    ([0.20, 0.23, 0.26, 0.30], 2),
    ([0.10, 0.12, 0.14, 0.16], 3),
    ([0.30, 0.35, 0.40, 0.45], 0),
])
def test_nearest_code(table, code):
    assert trim_code(table) == code


def test_tie_takes_lower_code():
    assert trim_code([0.125, 0.1875, 0.3125, 0.375]) == 1
    assert trim_code([0.1875, 0.3125, 0.4375, 0.5]) == 0


def test_target_moves_the_choice():
    table = [0.166, 0.204, 0.252, 0.299]
    assert trim_code(table, target=0.2) == 1
    assert trim_code(table, target=0.3) == 3


def test_numpy_table():
    assert trim_code(np.array([0.2, 0.24, 0.29, 0.33])) == 1


@pytest.mark.parametrize("table", [
    [0.299, 0.252, 0.204, 0.166],
    [0.20, 0.24, 0.24, 0.30],
    [0.20, 0.26, 0.24, 0.30],
])
def test_table_not_monotonic_fails(table):
    with pytest.raises(ValueError, match="not monotonic"):
        trim_code(table)


@pytest.mark.parametrize("table", [
    [0.20, None, 0.27, 0.30],
    [0.20, math.nan, 0.27, 0.30],
    [0.20, "0.24", 0.27, 0.30],
    [0.20, -0.24, 0.27, 0.30],
    [0.20, True, 0.27, 0.30],
])
def test_garbled_entry_fails(table):
    with pytest.raises(ValueError, match="at code 1"):
        trim_code(table)


@pytest.mark.parametrize("table", [[], [0.20, 0.24, 0.27], [0.20, 0.24, 0.27, 0.30, 0.33]])
def test_wrong_length_fails(table):
    with pytest.raises(ValueError, match="entries"):
        trim_code(table)


LADDER = [1.8 * (0.40 + 0.55 * code / 63) for code in range(64)]


@pytest.mark.parametrize("target, expected", [(LADDER[31], 31), (LADDER[31] + 0.004, 31), (LADDER[31] + 0.012, 32),
                                              (0.0, 0), (5.0, 63)])
def test_vref_code_nearest(target, expected):
    assert codes.vref_code(LADDER, target) == expected


def test_vref_code_tie_takes_lower():
    assert codes.vref_code(LADDER, (LADDER[10] + LADDER[11]) / 2) == 10


@pytest.mark.parametrize("table", [LADDER[:63], LADDER[::-1], LADDER[:20] + [float("nan")] + LADDER[21:],
                                   LADDER[:5] + [LADDER[4]] + LADDER[6:], LADDER[:3] + ["1.0"] + LADDER[4:]])
def test_vref_code_rejects_bad_tables(table):
    with pytest.raises(ValueError):
        codes.vref_code(table, 1.2)


STEP = 1.25e-9 / 16


@pytest.mark.parametrize("centre, expected", [(0.0, 0), (STEP, 1), (3 * STEP + 10e-12, 3), (3 * STEP + 50e-12, 4),
                                              (-STEP, 7), (8 * STEP + 2 * STEP, 2)])
def test_phase_code_counts_modulo_one_ui(centre, expected):
    assert codes.phase_code(centre, 0.0) == expected


def test_phase_code_edge_and_centre_are_not_swapped():
    assert codes.phase_code(2 * STEP, 0.0) == 2
    assert codes.phase_code(0.0, 2 * STEP) == 6


def test_phase_code_rejects_missing_times():
    with pytest.raises(ValueError):
        codes.phase_code(float("nan"), 0.0)
    with pytest.raises(ValueError):
        codes.phase_code(None, 0.0)
