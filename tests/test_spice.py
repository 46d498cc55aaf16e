import pathlib
import sys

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


def busy_ngspice(folder, seconds):
    """A stand-in for ngspice that burns `seconds` of CPU, prints a line and exits."""
    script = folder / "busy.py"
    script.write_text("import sys, time\n"
                      f"end = time.process_time() + {seconds}\n"
                      "while time.process_time() < end:\n"
                      "    pass\n"
                      "print('Accepted timepoints = 7')\n"
                      "sys.exit(int(sys.argv[1]))\n")
    return (sys.executable, str(script))


@pytest.mark.parametrize("seconds", [0.3, 0.6])
def test_child_cpu_from_its_rusage(tmp_path, seconds):
    deck = tmp_path / "deck.sp"
    deck.write_text("")
    code, text, cpu = spice._ngspice(deck, tmp_path, (*busy_ngspice(tmp_path, seconds), "0"))
    assert code == 0
    assert text == "Accepted timepoints = 7\n"
    assert seconds <= cpu < seconds + 0.25


def test_child_exit_status_is_kept(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("")
    code, _, _ = spice._ngspice(deck, tmp_path, (*busy_ngspice(tmp_path, 0.0), "3"))
    assert code == 3


def test_warning_that_a_first_method_failed_is_no_failure():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert spice.failures(text) == []


@pytest.mark.parametrize("line", ["Error: no such vector v(p0)", "gmin stepping failed",
                                  " meas tran qdll integ i(vdll) from=7n to=12n failed!", "doAnalyses: TRAN:  Timestep too small"])
def test_failure_lines_are_found_whole(line):
    assert spice.failures(f"Note: start\n{line}\nNote: done\n") == [line]


def test_figure_names_holding_error_are_no_failure():
    assert spice.failures("errors_long = 0\neye_height_error_pct = 12.9\n") == []
