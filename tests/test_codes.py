import pytest

from model import codes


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
