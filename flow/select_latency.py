#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
# the slice's corners and the Liberty that times the routed logic at each
CORNERS = {"tt": ("typical", "sky130_fd_sc_hd__tt_025C_1v80"),
           "ss": ("slow", "sky130_fd_sc_hd__ss_100C_1v60"),
           "ff": ("fast", "sky130_fd_sc_hd__ff_n40C_1v95")}
PORTS = 32
TABLE = ROOT / "model" / "select_arrival.csv"


class SelectReportError(RuntimeError):
    pass


def latest_arrival(text, ports=PORTS):
    """Latest data arrival at the select ports in ns, from the report of flow/select_arrival.tcl.

    Every port must have exactly one path, ending at that port and launched by an rclk."""
    if not text.rstrip().endswith("end of the select report"):
        raise SelectReportError("the select report is cut short")
    blocks = re.split(r"^select port (\d+)$", text, flags=re.M)
    found = {}
    for number, body in zip(blocks[1::2], blocks[2::2]):
        port = int(number)
        if port in found:
            raise SelectReportError(f"select port {port} is reported twice")
        if not re.search(rf"^Endpoint: select\[{port}\] \(output port clocked by rclk\d\)", body, flags=re.M):
            raise SelectReportError(f"select port {port}: no path to the port from an rclk")
        arrivals = re.findall(r"^\s+([-+]?\d+\.\d+)\s+data arrival time$", body, flags=re.M)
        # a path lists its arrival once in the path and once, negated, in the slack sum
        if len(arrivals) != 2 or float(arrivals[0]) != -float(arrivals[1]):
            raise SelectReportError(f"select port {port}: arrival lines {arrivals}, expected one path")
        found[port] = float(arrivals[0])
    missing = sorted(set(range(ports)) - set(found))
    if missing:
        raise SelectReportError(f"no arrival for select ports {missing}")
    return max(found.values())


def report(results, liberty, work):
    work.mkdir(parents=True, exist_ok=True)
    name = pathlib.Path(liberty).stem
    output = work / f"{name}.rpt"
    output.unlink(missing_ok=True)
    environment = dict(os.environ, RESULTS_DIR=str(results), LIBERTY=str(liberty), ARRIVAL_REPORT=str(output),
                       SPEF_COPY=str(work / f"{name}.spef"))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "select_arrival.tcl")],
                          env=environment, capture_output=True, text=True)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not output.is_file():
        raise SelectReportError(f"openroad failed (exit {done.returncode}); see {work / name}.log")
    return output.read_text()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", required=True, type=pathlib.Path,
                        help="the flow's results folder holding 6_final.odb, .sdc and .spef")
    parser.add_argument("--run", required=True, help="the run that made the routed block, named in the table")
    parser.add_argument("--liberty", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
                        / "sky130_fd_sc_hd" / "lib")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "select")
    parser.add_argument("--out", type=pathlib.Path, default=TABLE)
    args = parser.parse_args()

    rows = []
    for corner, (view, liberty) in CORNERS.items():
        arrival = latest_arrival(report(args.results, args.liberty / f"{liberty}.lib", args.work))
        rows.append(f"{corner},{view},{liberty},{arrival:.4f}")
    command = shlex.join(["python3", "flow/select_latency.py"] + sys.argv[1:])
    lines = ["# written by flow/select_latency.py, do not edit by hand",
             f"# command: {command}",
             f"# routed block: {args.run}",
             "# latest arrival of the 32 select ports after their rclk edge, propagated clocks, SPEF, 5% late derate",
             "corner,view,liberty,select_arrival_ns"] + rows
    args.out.write_text("\n".join(lines) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main()
    except SelectReportError as error:
        print(f"select latency failed: {error}", file=sys.stderr)
        sys.exit(1)
