import pathlib

import pytest

from model import ckb_study, link, loop
from model.params import Slice

# the lane's figures at tt of the CI run at f25a592 (build/signoff/slice/spec/lane/tt/command.log)
LANE = pathlib.Path(__file__).resolve().parent / "cases" / "model" / "lane_power_tt.log"


def test_pair_cost_from_the_lane_split():
    cost = ckb_study.pair_cost(ckb_study.lane_figures(LANE))
    assert cost["added_power_uw"] == pytest.approx(186.7 + 96.8 + 96.8)
    # 380.3 uW at 1.6 Gb/s
    assert cost["added_energy_pj_per_bit"] == pytest.approx(0.2377, abs=1e-4)
    assert cost["added_energy_bound_pj_per_bit"] == pytest.approx(0.2377 + 1.359 / 4, abs=1e-4)


@pytest.mark.parametrize("change", ["drop", "twice"])
def test_a_missing_or_repeated_lane_figure_fails(tmp_path, change):
    text = LANE.read_text()
    line = "power_xdes_late_uw = 96.8\n"
    garbled = tmp_path / "command.log"
    garbled.write_text(text.replace(line, "" if change == "drop" else line + line))
    with pytest.raises(link.MeasureError, match="power_xdes_late_uw"):
        ckb_study.lane_figures(garbled)


def test_search_without_the_pair_is_the_bench_search():
    pole = Slice.single_pole(520e-12)
    alone = ckb_study.tolerance(pole, 0.5e6, 2, False, 0.5, 8.0)
    assert alone == loop.tolerance(pole, 0.5e6, 1, 2, 16, 0.01, 0.5, 8.0)
