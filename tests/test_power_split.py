import pytest

from bench import power_split, spice
from model import link

SLICE = """.subckt rx_slice pad vdd vddq vss
xbias vmid vhalfq nbias vdd vddq vss bias
xvref vref v0 vddq vss vref_dac
xmux p0 ck ckb vdd vss phase_mux
cw_ck ck vss 20f
.ends rx_slice
"""


def test_each_block_on_vdd_gets_its_own_source():
    text, sources = power_split.split_slice(SLICE)
    assert sources == ["xbias", "xmux"]
    assert "xbias vmid vhalfq nbias vdd_xbias vddq vss bias" in text
    assert "vsplit_xbias vdd vdd_xbias 0" in text
    assert "xmux p0 ck ckb vdd_xmux vss phase_mux" in text
    assert "xvref vref v0 vddq vss vref_dac" in text
    assert "cw_ck ck vss 20f" in text


def test_a_subcircuit_named_vdd_is_not_a_supply_pin():
    with pytest.raises(spice.SimulationError):
        power_split.split_slice("xodd a b vdd\n")


def test_no_block_on_vdd_fails():
    with pytest.raises(spice.SimulationError):
        power_split.split_slice(".subckt rx_slice a vss\nxvref vref v0 vddq vss vref_dac\n.ends\n")


def test_missing_block_measure_fails():
    with pytest.raises(spice.SimulationError):
        power_split.charges("q_xbias = 1e-12\n", ["xbias", "xmux"])


def test_charges_by_block():
    found = power_split.charges("q_xbias = 1e-12\nq_xmux = 3e-12\n", ["xbias", "xmux"])
    assert found == {"xbias": pytest.approx(1e-12), "xmux": pytest.approx(3e-12)}


@pytest.mark.parametrize("order", [["xbias", "xmux"], ["xmux", "xbias"]])
def test_block_powers_known_answer_largest_first(order):
    charges = {"xbias": 1e-12, "xmux": 3e-12}
    found = power_split.block_powers({name: charges[name] for name in order}, -4e-12, 1.8, 10e-9)
    assert list(found) == ["xmux", "xbias"]
    assert found["xmux"] == pytest.approx(540e-6)
    assert found["xbias"] == pytest.approx(180e-6)


def test_block_powers_that_miss_the_supply_fail():
    with pytest.raises(link.MeasureError):
        power_split.block_powers({"xbias": 1e-12, "xmux": 3e-12}, -4.2e-12, 1.8, 10e-9)


def test_block_powers_against_a_supply_of_the_wrong_sign_fail():
    with pytest.raises(link.MeasureError):
        power_split.block_powers({"xbias": -1e-12, "xmux": -3e-12}, 4e-12, 1.8, 10e-9)


def test_block_powers_without_time_fail():
    with pytest.raises(link.MeasureError):
        power_split.block_powers({"xbias": 1e-12}, -1e-12, 1.8, 0.0)


def test_written_split_is_the_cell_with_its_blocks_split(tmp_path):
    path, sources = power_split.write_split(tmp_path)
    text = path.read_text()
    assert path.parent == tmp_path
    assert "xmux" in sources and "xrx" in sources
    for name in sources:
        assert f"vsplit_{name} vdd vdd_{name} 0" in text
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert sorted(words[0] for words in instances if f"vdd_{words[0]}" in words) == sorted(sources)
    assert not any("vdd" in words for words in instances)
