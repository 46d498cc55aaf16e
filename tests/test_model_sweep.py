import pytest

from model import sweep
from model.frontend import FrontEnd
from model.params import Slice

UI = 625e-12


def test_interval_is_set_on_both_cells_at_their_trims():
    slice = sweep.with_interval(Slice.nominal(), 0.2125)
    for name in ("delay_a_rise_s", "delay_a_fall_s", "delay_b_rise_s", "delay_b_fall_s"):
        table = getattr(slice, name)
        assert table[1] == pytest.approx(0.2125 * UI)
        assert table[0] == pytest.approx(0.20 * UI) and table[2] == pytest.approx(0.30 * UI)
    front = FrontEnd(slice, [0, 1] * 8, seed=1)
    assert front.taps["c"][0][0] - front.taps["e"][0][0] == pytest.approx(0.2125 * UI)
    assert front.taps["l"][0][0] - front.taps["c"][0][0] == pytest.approx(0.2125 * UI)
