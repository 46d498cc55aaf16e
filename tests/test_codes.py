import math

import numpy as np
import pytest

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
