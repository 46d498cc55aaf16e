import pathlib

import pytest

from bench import spice

CASES = pathlib.Path(__file__).parent / "cases" / "spice"


def log(name):
    return (CASES / name).read_text()


def test_measures_reads_whole_names_at_line_start():
    found = spice.measures(log("measures.log"), ["energy_vdd", "energy_vddq"])
    assert found == {"energy_vdd": pytest.approx(-5.518433e-11, rel=1e-9), "energy_vddq": pytest.approx(-1.26308e-12, rel=1e-9)}


def test_measures_failed_line_raises():
    with pytest.raises(spice.SimulationError, match="energy_vdd"):
        spice.measures(log("failed.log"), ["energy_vdd"])


def test_measures_longer_name_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.measures("energy_vdd_extra = 1\n", ["energy_vdd"])


def test_measures_name_inside_another_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.measures("total_energy_vdd = 1\n", ["energy_vdd"])


def test_measures_missing_value_raises():
    with pytest.raises(spice.SimulationError):
        spice.measures("energy_vdd =\n", ["energy_vdd"])


@pytest.mark.parametrize("text", ["energy_vdd = 1.2.3\n", "energy_vdd = -\n"])
def test_measures_garbled_value_raises(text):
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.measures(text, ["energy_vdd"])


def test_measures_value_on_the_next_line_is_not_read():
    with pytest.raises(spice.SimulationError):
        spice.measures("energy_vdd =\n  2.5e-3 x\n", ["energy_vdd"])
