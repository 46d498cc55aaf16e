"""Recorded transistor runs of the lane at tt: the phase margin scan, a long PRBS run and the short channel."""

import argparse
import csv
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import lane, spice  # noqa: E402
from model import link  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
RUNS = ROOT / "build" / "lane_runs"
CORNER = "tt"
SCAN_STEPS = (-2, -1, 0, 1, 2)
LONG_COMPARED_BITS = 1024
BENCHES = {"long": "lane", "short": "lane_short"}
CODES = ("odt_code", "vref_code", "trim_a_code", "trim_b_code", "phase_code")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(RuntimeError):
    pass


def revision(root):
    """Short commit of a tree, with +changes when a tracked file differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--"], cwd=root).returncode != 0
    return commit.stdout.strip() + ("+changes" if dirty else "")


def tree_kind(root):
    """The project tree itself, or a linked git worktree of it."""
    def ask(flag):
        done = subprocess.run(["git", "rev-parse", flag], cwd=root, capture_output=True, text=True, check=True)
        return (root / done.stdout.strip()).resolve()
    return "project tree" if ask("--git-dir") == ask("--git-common-dir") else "linked worktree"


def figures(text):
    """{name: value} of the 'name = number' lines of a bench log; a repeated name keeps its last value, as signoff does."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", text):
        found[name] = float(value)
    return found


def failure(text):
    """The bench's own failure line, or an empty string."""
    match = re.search(r"(?m)^(lane failed: .*|blocks failed: .*)$", text)
    return match[1].strip() if match else ""


def supply(header):
    """VDD of a corner from the .param line of signoff's header for it."""
    found = re.findall(rf"(?mi)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", header)
    if len(found) != 1:
        raise RecordError(f"the header gives vdd {len(found)} times, expected once")
    return float(found[0])


def need(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{where} lacks {', '.join(missing)}")
    return [found[name] for name in names]


def run(channel, folder, steps=0, compared=lane.COMPARED_BITS):
    """One lane through signoff at tt, its output in `folder`, with the options set in its environment."""
    bench = BENCHES[channel]
    command = ["signoff", "sim", "signoff/slice.toml", bench, "--corner", CORNER, "--out", str(folder)]
    options = {}
    if steps:
        options["LANE_PHASE_STEPS"] = str(steps)
    if compared != lane.COMPARED_BITS:
        options["LANE_COMPARED_BITS"] = str(compared)
    shown = " ".join([*(f"{key}={value}" for key, value in options.items()), *map(shlex.quote, command)])
    commit, kind, load = revision(ROOT), tree_kind(ROOT), os.getloadavg()[0]
    print(f"running {shown} at {commit}", flush=True)
    done = subprocess.run(command, cwd=ROOT, env=os.environ | options)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.json").write_text(json.dumps({
        "channel": channel, "bench": bench, "steps": steps, "compared_bits": compared, "command": shown,
        "commit": commit, "tree": kind, "signoff_exit": done.returncode,
        "load_before": round(load, 2), "load_after": round(os.getloadavg()[0], 2)}, indent=1))
    return folder


def result(folder):
    """A run's record: its settings, the lane's printed figures and the figures taken from its waves."""
    folder = pathlib.Path(folder)
    if not (folder / "run.json").exists():
        raise RecordError(f"{folder} holds no run.json, so it was not made by this script's run")
    settings = json.loads((folder / "run.json").read_text())
    bench, channel = settings["bench"], settings["channel"]
    bench_folder = folder / "spec" / bench / CORNER
    log = bench_folder / "command.log"
    if not log.exists():
        return settings | {"status": f"failed: {log} was not written (signoff exit {settings['signoff_exit']})"}
    text = log.read_text(errors="replace")
    if failure(text):
        return settings | {"status": f"failed: {failure(text)}"}

    found = figures(text)
    record = settings | {"status": "ran"}
    names = [f"errors_{channel}", f"bits_{channel}", *CODES, "lane_cpu_s_per_bit", "lane_points_per_bit"]
    if channel == "long":
        names += ["errors_even_long", "errors_odd_long", "eye_height_mv", "eye_width_ui", "tap_c_eye_width_ui"]
    record |= dict(zip(names, need(found, names, log)))
    record["chosen_phase_code"] = found.get("chosen_phase_code", record["phase_code"])
    record |= {name: found[name] for name in ("pd_code", "depth") if name in found}
    count = lane.lane_bits(settings["compared_bits"])
    spice_log = bench_folder / f"lane_{channel}.log"
    if not spice_log.exists():
        raise RecordError(f"{spice_log} was not written")
    seconds, points = lane.cost(spice_log.read_text(errors="replace"), 1)
    record |= {"bits_simulated": count, "lane_cpu_s": seconds, "time_points": points}
    vdd = supply((bench_folder / "header.spice").read_text())
    record |= waves(bench_folder / f"lane_{channel}.txt", count, vdd, found)
    again = ["errors", "bits"] + (["errors_even", "errors_odd"] if channel == "long" else [])
    differ = [key for key in again if record[f"{key}_{channel}"] != record[key]]
    if differ:
        raise RecordError(f"{', '.join(differ)} read again from the waves of {folder} differ from the bench's")
    return record


def waves(path, count, vdd, found):
    """Errors read again with their parities, sampling margins of ck and ckb against tap C, and for the short
    channel its eyes, which its bench does not print."""
    time, columns = spice.wrdata(path, len(lane.SAVES))
    data = dict(zip(lane.SAVES, columns))
    start, end, _ = lane.window(count)
    taken = {"time": time, "data": data, "count": count, "vdd": vdd}
    received, parity, _ = lane.read_words(time, data, vdd, lane.START + count * lane.UI + 2e-9)
    compared = link.compare(received, parity)
    taken |= {key: compared[key] for key in ("errors", "bits", "errors_even", "errors_odd")}
    for clock, name in (("v(xdq.xrx.ck)", "even"), ("v(xdq.xrx.ckb)", "odd")):
        early, late = lane.sampling_margins(time, data["v(xdq.xrx.tap_c)"], data[clock], vdd / 2, start, end)
        taken[f"{name}_early_margin_ui"], taken[f"{name}_late_margin_ui"] = early, late
    if "eye_height_mv" not in found:
        pad, tap = lane.eyes(time, data, vdd, count)
        taken |= {"eye_height_mv": pad["height_v"] * 1e3, "eye_width_ui": pad["width_ui"], "tap_c_eye_width_ui": tap["width_ui"]}
    return taken


COLUMNS = ["steps", "chosen_phase_code", "phase_code", "errors", "bits", "errors_even", "errors_odd",
           "even_early_margin_ui", "even_late_margin_ui", "odd_early_margin_ui", "odd_late_margin_ui",
           "eye_height_mv", "eye_width_ui", "tap_c_eye_width_ui", "pd_code", "odt_code", "vref_code", "trim_a_code", "trim_b_code", "depth",
           "bits_simulated", "lane_cpu_s", "time_points", "lane_cpu_s_per_bit", "lane_points_per_bit", "status", "how", "tree", "load_before", "load_after", "commit",
           "command"]
FORMATS = {"lane_cpu_s": "{:.1f}", "margin_ui": "{:.4f}", "eye_width_ui": "{:.4f}", "eye_height_mv": "{:.1f}", "cpu_s_per_bit": "{:.3f}",
           "points_per_bit": "{:.1f}"}


def row(record):
    channel = record["channel"]
    renamed = dict(record) | {key: record.get(f"{key}_{channel}", record.get(key, "")) for key in ("errors", "bits")}
    line = {}
    for column in COLUMNS:
        value = renamed.get(column, "")
        shape = next((form for ending, form in FORMATS.items() if column.endswith(ending)), None)
        if isinstance(value, float) and shape is None:
            value = int(value) if value == int(value) else value
        line[column] = shape.format(value) if shape and value != "" else value
    return line


def write_csv(records, path):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, COLUMNS)
        writer.writeheader()
        for record in records:
            writer.writerow(row(record))


def caption(records):
    commits = sorted({record["commit"] for record in records})
    bits = sorted({str(int(record[f"bits_{record['channel']}"])) for record in records if record["status"] == "ran"})
    if len(records) == 1:
        lines = [f"run: {records[0]['command']}"]
    else:
        steps = ", ".join(str(record["steps"]) for record in records)
        lines = [f"run: LANE_PHASE_STEPS=N signoff sim signoff/slice.toml lane --corner {CORNER} for N = {steps}"]
    lines.append(f"commit {', '.join(commits)}, {' and '.join(bits) or 'no'} bits compared, {records[0]['how']}")
    return "\n".join(textwrap.fill(line, 125) for line in lines)


def finish(figure, text, path):
    """Caption under the plots, then the file."""
    height = 0.05 * (text.count("\n") + 1) + 0.02
    figure.text(0.01, 0.01, text, fontsize=7, va="bottom")
    figure.tight_layout(rect=(0, height, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def draw_eye(axis, record, name, title):
    time, data = record["time"], record["data"]
    start, end, _ = lane.window(record["count"])
    keep = (time > start) & (time < end)
    phase = np.mod(time[keep] - lane.START, 2 * link.UI) / link.UI
    wave = data[name][keep]
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for segment_phase, segment_wave in zip(np.split(phase, breaks), np.split(wave, breaks)):
        axis.plot(segment_phase, segment_wave, color="tab:blue", linewidth=0.4, alpha=0.4)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("V")
    axis.set_title(title)
    axis.grid(alpha=0.3)


def eye_plot(record, path, title):
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=80)
    draw_eye(axes[0], record, "v(pad)", f"receiver pad, {title}")
    draw_eye(axes[1], record, "v(xdq.xrx.tap_c)", f"tap C, {title}")
    start, end, _ = lane.window(record["count"])
    for clock, colour in (("v(xdq.xrx.ck)", "tab:red"), ("v(xdq.xrx.ckb)", "tab:green")):
        edges, sense = link.crossings(record["time"], record["data"][clock], record["vdd"] / 2)
        edges = edges[(sense > 0) & (edges > start) & (edges < end)]
        moment = float(np.median(np.mod(edges - lane.START, 2 * link.UI))) / link.UI
        axes[1].axvline(moment, color=colour, linestyle="--", linewidth=1, label=f"{clock[10:-1]} rising, mid-swing")
    axes[1].legend(fontsize=7, loc="center right")
    finish(figure, caption([record]), path)


def scan_plot(records, path):
    ran = [record for record in records if record["status"] == "ran"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 4), dpi=80)
    steps = [record["steps"] for record in ran]
    axes[0].bar(np.array(steps) - 0.15, [record["errors_even_long"] for record in ran], 0.3, label="even (ck)")
    axes[0].bar(np.array(steps) + 0.15, [record["errors_odd_long"] for record in ran], 0.3, label="odd (ckb)")
    for record in ran:
        top = max(record["errors_even_long"], record["errors_odd_long"])
        axes[0].annotate(f"{record['errors_long']:g}/{record['bits_long']:g}", (record["steps"], top), textcoords="offset points",
                         xytext=(0, 4), ha="center", fontsize=7)
    highest = max([1] + [record[f"errors_{parity}_long"] for record in ran for parity in ("even", "odd")])
    axes[0].set_ylim(0, 1.3 * highest)
    axes[0].yaxis.get_major_locator().set_params(integer=True)
    axes[0].set_ylabel("errors (labels: errors/bits)")
    axes[0].set_title("errors against phase offset")
    for name, colour in (("even", "tab:blue"), ("odd", "tab:orange")):
        axes[1].plot(steps, [record[f"{name}_early_margin_ui"] for record in ran], "o-", color=colour, label=f"{name}, data to edge")
        axes[1].plot(steps, [record[f"{name}_late_margin_ui"] for record in ran], "s--", color=colour, label=f"{name}, edge to data")
    axes[1].set_ylabel("least margin at tap C (UI)")
    axes[1].set_title("sampling margins")
    for axis in axes:
        axis.set_xlabel("phase offset (steps of 0.125 UI)")
        axis.set_xticks(sorted(record["steps"] for record in records))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    finish(figure, caption(records), path)


def failed(records):
    """Failed runs are written down first, and then fail the recording."""
    bad = [record for record in records if record["status"] != "ran"]
    for record in bad:
        print(f"{record['command']}: {record['status']}", file=sys.stderr)
    return 1 if bad else 0


def record_scan(folders, how, name="lane_margin_scan_tt"):
    """The scan's runs, one at each of SCAN_STEPS and at most one at any further step."""
    records = sorted((result(folder) | {"how": how} for folder in folders), key=lambda record: record["steps"])
    steps = [record["steps"] for record in records]
    if len(set(steps)) != len(steps) or not set(SCAN_STEPS) <= set(steps):
        raise RecordError(f"the scan needs one run at each of {SCAN_STEPS} steps, and has {steps}")
    write_csv(records, PLOTS / f"{name}.csv")
    scan_plot(records, PLOTS / f"{name}.png")
    return failed(records)


def record_one(folder, name, title, how):
    record = result(folder) | {"how": how}
    write_csv([record], PLOTS / f"{name}.csv")
    if record["status"] == "ran":
        eye_plot(record, PLOTS / f"{name}.png", title)
    return failed([record])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["margin", "long", "short", "run", "record-margin", "record-long", "record-short"])
    parser.add_argument("folders", nargs="*", type=pathlib.Path, help="run folders to record")
    parser.add_argument("--channel", choices=sorted(BENCHES), default="long")
    parser.add_argument("--steps", type=int, default=0)
    parser.add_argument("--compared-bits", type=int, default=lane.COMPARED_BITS)
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--name", default="lane_margin_scan_tt", help="file name of a recorded scan, without .csv or .png")
    parser.add_argument("--how", help="how the recorded runs were made, for the records (default: this script's own way)")
    args = parser.parse_intermixed_args()
    serial = args.how or f"serially in the {tree_kind(ROOT)} by lane_runs.py {args.what}"

    if args.what == "run":
        run(args.channel, args.out or RUNS / f"{args.channel}_{args.steps}_{args.compared_bits}", args.steps, args.compared_bits)
        return 0
    if args.what == "margin":
        return record_scan([run("long", RUNS / f"margin_{steps}", steps) for steps in SCAN_STEPS], serial)
    if args.what == "long":
        return record_one(run("long", RUNS / "prbs_long", 0, LONG_COMPARED_BITS), "lane_prbs_long_tt", "long channel",
                          serial)
    if args.what == "short":
        return record_one(run("short", RUNS / "short"), "lane_short_tt", "short channel", serial)
    if args.what == "record-margin":
        if not args.how:
            raise RecordError("record-margin needs --how, the way its runs were made")
        return record_scan(args.folders, args.how, args.name)
    if len(args.folders) != 1 or not args.how:
        raise RecordError(f"{args.what} records one run folder and needs --how, the way it was made")
    name, title = ("lane_prbs_long_tt", "long channel") if args.what == "record-long" else ("lane_short_tt", "short channel")
    return record_one(args.folders[0], name, title, args.how)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, spice.SimulationError, link.MeasureError, subprocess.CalledProcessError) as error:
        print(f"lane runs failed: {error}", file=sys.stderr)
        sys.exit(1)
