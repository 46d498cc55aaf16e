import pytest

from bench import slicer_skew
from model.link import MeasureError

PS = 1e-12
RESOLUTION = 2 * slicer_skew.SPAN / 2 ** slicer_skew.STEPS


def thresholds(early, late, runs=None):
    """A pair whose slicers take the new data only when its edge comes before their instants."""
    def simulate(offset):
        if runs is not None:
            runs.append(offset)
        return {"early": offset < early, "late": offset < late}
    return simulate


def test_resolution_is_well_under_a_tenth_of_a_picosecond():
    assert RESOLUTION < 0.05 * PS


def test_bisect_finds_each_instant_with_its_sign():
    found = slicer_skew.bisect(thresholds(12.3 * PS, -4.1 * PS), -slicer_skew.SPAN, slicer_skew.SPAN)
    assert found["early"] == pytest.approx(12.3 * PS, abs=RESOLUTION)
    assert found["late"] == pytest.approx(-4.1 * PS, abs=RESOLUTION)


def test_bisect_keeps_the_slicers_apart_when_swapped():
    found = slicer_skew.bisect(thresholds(-4.1 * PS, 12.3 * PS), -slicer_skew.SPAN, slicer_skew.SPAN)
    assert found["early"] == pytest.approx(-4.1 * PS, abs=RESOLUTION)
    assert found["late"] == pytest.approx(12.3 * PS, abs=RESOLUTION)


def test_bisect_shares_a_run_that_both_slicers_need():
    runs = []
    slicer_skew.bisect(thresholds(7 * PS, 7 * PS, runs), -slicer_skew.SPAN, slicer_skew.SPAN)
    assert len(runs) == 2 + slicer_skew.STEPS


def test_bisect_fails_when_a_slicer_does_not_flip_in_the_bracket():
    with pytest.raises(MeasureError, match="late does not flip"):
        slicer_skew.bisect(thresholds(0, 200 * PS), -slicer_skew.SPAN, slicer_skew.SPAN)
    with pytest.raises(MeasureError, match="early does not flip"):
        slicer_skew.bisect(lambda offset: {"early": offset > 0, "late": offset < 0}, -1e-10, 1e-10)


def test_bisect_fails_on_an_empty_bracket():
    with pytest.raises(MeasureError, match="no search"):
        slicer_skew.bisect(thresholds(0, 0), 1e-10, -1e-10)


def test_skew_takes_the_worse_edge_in_either_order():
    rise_worse = {"rise": {"early": 20 * PS, "late": 25 * PS}, "fall": {"early": 30 * PS, "late": 29 * PS}}
    fall_worse = {"rise": {"early": 20 * PS, "late": 21 * PS}, "fall": {"early": 36 * PS, "late": 30 * PS}}
    assert slicer_skew.skew_ui(rise_worse) == pytest.approx(5 / 625)
    assert slicer_skew.skew_ui(fall_worse) == pytest.approx(6 / 625)


def test_skew_fails_without_both_slicers():
    with pytest.raises(MeasureError, match="no instant for late"):
        slicer_skew.skew_ui({"rise": {"early": 1 * PS}})
    with pytest.raises(MeasureError, match="no data edge"):
        slicer_skew.skew_ui({})


def test_data_edge_is_centred_offset_after_the_trial_clock_edge():
    points = [float(value) for value in slicer_skew.data_pwl(10 * PS, 0, 1, 1.8).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0, 0, 1.8]
    assert (times[1] + times[2]) / 2 == pytest.approx(slicer_skew.TRIAL + 10 * PS, abs=1e-16)
    assert times[2] - times[1] == pytest.approx(slicer_skew.DATA_EDGE, abs=1e-16)
    assert slicer_skew.TRIAL - slicer_skew.FIRST == pytest.approx(slicer_skew.PERIOD)


def log(early_first=0.0, late_first=0.0, early_trial=1.8, late_trial=0.0):
    return (f"early_first = {early_first}\nlate_first = {late_first}\n"
            f"early_trial = {early_trial}\nlate_trial = {late_trial}\n")


def test_decisions_read_each_slicer():
    assert slicer_skew.decisions(log(), 1.8, 0, 1) == {"early": True, "late": False}
    assert slicer_skew.decisions(log(1.8, 1.8, 1.8, 0.0), 1.8, 1, 0) == {"early": False, "late": True}


def test_decisions_take_a_level_still_resolving_by_its_side_of_half_vdd():
    assert slicer_skew.decisions(log(early_trial=0.91, late_trial=0.89), 1.8, 0, 1) == {"early": True, "late": False}


def test_decisions_fail_on_a_missing_garbled_or_impossible_level():
    with pytest.raises(MeasureError, match="late_trial"):
        slicer_skew.decisions(log().replace("late_trial", "late_trail"), 1.8, 0, 1)
    with pytest.raises(MeasureError):
        slicer_skew.decisions(log(late_trial="1.2.3"), 1.8, 0, 1)
    with pytest.raises(MeasureError, match="no output level"):
        slicer_skew.decisions(log(early_trial=2.5), 1.8, 0, 1)
    with pytest.raises(MeasureError, match="no output level"):
        slicer_skew.decisions(log(early_trial=-0.5), 1.8, 0, 1)


def test_decisions_fail_when_the_first_edge_was_decided_wrong():
    with pytest.raises(MeasureError, match="late did not decide 0"):
        slicer_skew.decisions(log(late_first=1.8), 1.8, 0, 1)
