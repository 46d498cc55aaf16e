import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STAGE = pathlib.PurePath("sky130hd", "capture", "base")
CORNERS = ("slow", "fast")
FIGURES = ("route_violations", "antenna_violations", "drv_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct", "core_area_um2", "die_area_um2", "cell_count")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowBenchError(RuntimeError):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowBenchError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Bodies of a report by title, for the flow's layout of a ruled title over its text."""
    found = {}
    lines = text.splitlines()
    for index in range(1, len(lines) - 1):
        if lines[index - 1].startswith("=====") and lines[index + 1].startswith("-----"):
            body = []
            for line in lines[index + 2:]:
                if line.startswith("====="):
                    break
                body.append(line)
            found[lines[index].strip()] = "\n".join(body)
    return found


def section(found, title, source):
    if title not in found:
        raise FlowBenchError(f"{source}: no section '{title}'")
    return found[title]


def value(body, pattern, source):
    """The number after a line's fixed text; the line must be there and hold exactly one number."""
    hits = [line for line in body.splitlines() if line.strip().startswith(pattern)]
    if len(hits) != 1:
        raise FlowBenchError(f"{source}: {len(hits)} lines start with '{pattern}'")
    match = re.fullmatch(re.escape(pattern) + r"\s+(" + NUMBER + r")(\s+(?:um\^2|%))?", hits[0].strip())
    if not match:
        raise FlowBenchError(f"{source}: can't read '{hits[0].strip()}'")
    return float(match.group(1))


def corner_figures(text, corner, source):
    """Worst slacks, electrical violations and areas from one corner's report."""
    found = sections(text)
    liberty = section(found, f"{corner} liberty", source).split()
    if not liberty:
        raise FlowBenchError(f"{source}: no Liberty named")
    setup = value(section(found, f"{corner} report_worst_slack -max", source), "worst slack max", source)
    hold = value(section(found, f"{corner} report_worst_slack -min", source), "worst slack min", source)
    drv_body = section(found, f"{corner} drv violation count", source)
    drv = sum(value(drv_body, f"max {kind} violation count", source) for kind in ("slew", "fanout", "cap"))
    area = section(found, f"{corner} design area", source)
    return {
        "liberty": liberty,
        "setup": setup,
        "hold": hold,
        "drv": int(drv),
        "die": value(area, "die area", source),
        "core": value(area, "core area", source),
        "cells": int(value(area, "cell count", source)),
        "utilisation": value(area, "utilisation", source),
    }


def route_violations(text, source):
    """The detailed router's count after its last iteration."""
    counts = re.findall(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE)
    if not counts:
        raise FlowBenchError(f"{source}: no violation count from the detailed router")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowBenchError(f"{source}: can't read the violation count '{counts[-1]}'")
    return int(counts[-1])


def antenna_violations(text, source):
    """Net and pin violations of the last antenna check."""
    total = 0
    for kind in ("net", "pin"):
        counts = re.findall(rf"Found (\S+) {kind} violations", text)
        if not counts:
            raise FlowBenchError(f"{source}: no antenna {kind} count")
        if not re.fullmatch(r"\d+", counts[-1]):
            raise FlowBenchError(f"{source}: can't read the antenna {kind} count '{counts[-1]}'")
        total += int(counts[-1])
    return total


def derate_pct(text, source):
    """The smallest of the early and late derates on cell and net delays, from the SDC the flow wrote."""
    factors = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        kinds = [word[1:].replace("_delay", "") for word in words if word in ("-cell_delay", "-net_delay")]
        if any(word in ("-cell_check", "-data", "-clock") for word in words) or len(words) < 3:
            raise FlowBenchError(f"{source}: derate line not read '{line}'")
        sides = [word[1:] for word in words if word in ("-early", "-late")]
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or len(numbers) != 1 or not re.fullmatch(NUMBER, numbers[0]):
            raise FlowBenchError(f"{source}: derate line not read '{line}'")
        for kind in kinds or ("cell", "net"):
            factors[(kind, sides[0])] = float(numbers[0])
    missing = [f"{kind} {side}" for kind in ("cell", "net") for side in ("early", "late") if (kind, side) not in factors]
    if missing:
        raise FlowBenchError(f"{source}: no derate for {', '.join(missing)} delays")
    margins = [1.0 - factors[(kind, "early")] for kind in ("cell", "net")]
    margins += [factors[(kind, "late")] - 1.0 for kind in ("cell", "net")]
    return round(100.0 * min(margins), 3)


def collect(work):
    """The bench's figures from a finished flow in work."""
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE
    logs = work / "logs" / STAGE

    corners = {}
    for corner in CORNERS:
        path = reports / f"6_corner_{corner}.rpt"
        corners[corner] = corner_figures(read(path), corner, path)
    route_log = logs / "5_2_route.log"
    antenna_log = reports / "drt_antennas.log"
    final_sdc = results / "6_final.sdc"

    slow, fast = corners["slow"], corners["fast"]
    return {
        "route_violations": route_violations(read(route_log), route_log),
        "antenna_violations": antenna_violations(read(route_log), route_log),
        "drv_violations": slow["drv"] + fast["drv"],
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
        "derate_pct": derate_pct(read(final_sdc), final_sdc),
        "core_area_um2": slow["core"],
        "die_area_um2": slow["die"],
        "cell_count": slow["cells"],
    }, corners


def main():
    parser = argparse.ArgumentParser(description="flow bench: the logic through OpenROAD, then its figures")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--reports-only", action="store_true", help="read a finished flow in workdir, run nothing")
    args = parser.parse_args()

    work = pathlib.Path(args.workdir).resolve()
    try:
        if not args.reports_only:
            work.mkdir(parents=True, exist_ok=True)
            with open(work / "flow.log", "w") as log:
                done = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                                      stderr=subprocess.STDOUT)
            if done.returncode:
                raise FlowBenchError(f"the flow exited with {done.returncode}, see {work / 'flow.log'}")
        values, corners = collect(work)
    except (FlowBenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: {' '.join(corners[corner]['liberty'])}, utilisation {corners[corner]['utilisation']} %")
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
