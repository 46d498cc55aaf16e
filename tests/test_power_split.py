import pytest

from bench import power_split, spice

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
        power_split.charges("q_xbias = 1e-12\nq_total = -2e-12\nq_vddq_rx = -1e-13\n", ["xbias", "xmux"])
