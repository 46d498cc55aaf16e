import pathlib
import re

import pytest

from flow import select_latency
from model import budget

CASES = pathlib.Path(__file__).resolve().parent / "cases"
# three select ports of flow/select_arrival.tcl at the slow Liberty on the CI run's block at f25a592
REPORT = CASES / "flow" / "select_report.rpt"


def sections(text):
    head, *ports = re.split(r"(?m)^(?=select port \d+$)", text)
    return head, ports


def test_latest_arrival_takes_the_largest_port():
    text = REPORT.read_text()
    assert select_latency.latest_arrival(text, ports=3) == pytest.approx(2.4473)
    head, ports = sections(text)
    reordered = head + ports[1] + ports[0] + ports[2]
    assert select_latency.latest_arrival(reordered, ports=3) == pytest.approx(2.4473)


def test_a_missing_port_fails():
    head, ports = sections(REPORT.read_text())
    with pytest.raises(select_latency.SelectReportError, match="ports \\[1\\]"):
        select_latency.latest_arrival(head + ports[0] + ports[2], ports=3)
    with pytest.raises(select_latency.SelectReportError, match="ports \\[3\\]"):
        select_latency.latest_arrival(REPORT.read_text(), ports=4)


def test_a_garbled_or_cut_report_fails():
    text = REPORT.read_text()
    with pytest.raises(select_latency.SelectReportError, match="cut short"):
        select_latency.latest_arrival(text.replace("end of the select report", ""), ports=3)
    with pytest.raises(select_latency.SelectReportError, match="arrival lines"):
        select_latency.latest_arrival(text.replace("-2.4473   data arrival time", "-2.4437   data arrival time"), ports=3)
    with pytest.raises(select_latency.SelectReportError, match="no path"):
        select_latency.latest_arrival(text.replace("Endpoint: select[2] (output", "Endpoint: select[7] (output"), ports=3)
    with pytest.raises(select_latency.SelectReportError, match="no path"):
        select_latency.latest_arrival(text.replace("port clocked by rclk0)\nPath Group: rclk0\nPath Type: max\n\n"
                                                   "    Delay      Time   Description\n", "", 1), ports=3)


@pytest.mark.parametrize("arrival_ns, bits", [(0.0001, 13), (0.8887, 13), (1.25, 13), (1.2501, 15), (1.3213, 15),
                                              (2.4473, 15), (2.51, 17)])
def test_latency_rounds_the_select_up_to_whole_ck_periods(tmp_path, arrival_ns, bits):
    table = tmp_path / "arrival.csv"
    table.write_text(f"# case\ncorner,view,liberty,select_arrival_ns\nss,slow,lib,{arrival_ns}\n")
    assert budget.latency_bits("ss", table) == bits
    assert budget.latency_bits("nominal", table) == budget.LOGIC_LATENCY_BITS == 11


def test_committed_table_gives_each_corner():
    assert [budget.latency_bits(corner) for corner in ("tt", "ss", "ff")] == [15, 15, 13]


@pytest.mark.parametrize("text", ["corner,view,liberty,select_arrival_ns\n",
                                  "corner,view,liberty,select_arrival_ns\ntt,typical,lib,fast\n",
                                  "corner,view,liberty,select_arrival_ns\ntt,typical,lib,-0.5\n",
                                  "corner,view,liberty\ntt,typical,lib\n",
                                  "corner,view,liberty,select_arrival_ns\ntt,typical,lib,1.0\ntt,typical,lib,1.1\n"])
def test_a_bad_table_fails(tmp_path, text):
    table = tmp_path / "arrival.csv"
    table.write_text(text)
    with pytest.raises(budget.link.MeasureError):
        budget.latency_bits("tt", table)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(budget.link.MeasureError, match="missing"):
        budget.latency_bits("tt", tmp_path / "none.csv")
