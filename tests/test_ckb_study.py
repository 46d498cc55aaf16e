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


@pytest.mark.parametrize("pair", [False, True])
def test_every_search_of_a_depth_takes_the_pair(monkeypatch, pair):
    seen = []

    def search(slice, sj_hz, step, limit_uipp, seeds, depth, update_bits, ckb_pair=None, latency_periods=None):
        seen.append((sj_hz, step, depth, ckb_pair, latency_periods))
        return loop.Tolerance(1.0, False, 1)

    monkeypatch.setattr(loop, "tolerance", search)
    pole = Slice.single_pole(520e-12)
    eye = ckb_study.pda.slice_eye(pole)
    lf, bound, hf, _ = ckb_study.tolerances(pole, eye, 2, 16, ckb_pair=pair, latency_periods=6)
    assert (lf, bound, hf) == (1.0, False, [1.0, 1.0])
    assert seen == [(0.5e6, 0.05, 2, pair, 6), (50e6, 0.01, 2, pair, 6), (50e6, 0.01, 2, pair, 6)]


@pytest.mark.parametrize("bits", [12, 1])
def test_a_latency_that_ends_on_an_even_bit_fails(bits):
    with pytest.raises(ValueError, match="odd bit"):
        ckb_study.corner_rows(Slice.nominal(), bits)
