"""Runs one drift case of the logic bench with its trace on and draws each bit's phase code and wrap count
against bit time (doc/plots/training_trace_CASE.csv and .png)."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import textwrap

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.sweep import revision, save  # noqa: E402

FIELDS = ("bit_time_ui", "lane", "code", "position", "wraps", "mode")
MODES = ("idle", "lock", "train", "mission")
LANES = 8
CODES = 16
# a code is an eighth of a UI, 16 to the two-UI ck period
CODES_PER_UI = 8


class TraceError(RuntimeError):
    pass


def read_trace(path):
    """The notes and rows of a trace that the logic bench wrote; anything unexpected is an error."""
    path = pathlib.Path(path)
    if not path.exists():
        raise TraceError(f"{path} is missing")
    lines = path.read_text().splitlines()
    notes = [line[2:] for line in lines if line.startswith("# ")]
    body = [line for line in lines if not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != FIELDS:
        raise TraceError(f"{path}: header is not {','.join(FIELDS)}")
    rows = []
    for number, line in enumerate(body[1:], start=2):
        values = line.split(",")
        if len(values) != len(FIELDS):
            raise TraceError(f"{path}: row {number} has {len(values)} fields")
        try:
            time, lane, code, position = float(values[0]), int(values[1]), int(values[2]), int(values[3])
            wraps = int(values[4]) if values[4] else None
        except ValueError:
            raise TraceError(f"{path}: row {number} is not numbers: {line}") from None
        mode = values[5] or None
        if not 0 <= lane < LANES or not 0 <= code < CODES or mode not in MODES + (None,):
            raise TraceError(f"{path}: row {number} is out of range: {line}")
        if position % CODES != code:
            raise TraceError(f"{path}: row {number} has position {position} for code {code}")
        rows.append((time, lane, code, position, wraps, mode))
    if not rows:
        raise TraceError(f"{path} holds no rows")
    missing = sorted(set(range(LANES)) - {row[1] for row in rows})
    if missing:
        raise TraceError(f"{path}: no rows for lanes {missing}")
    return notes, rows


def note_value(notes, name):
    """The number after `name` in the trace's notes, or None."""
    for note in notes:
        found = re.fullmatch(rf"{name} (\S+)", note)
        if found:
            return float(found.group(1))
    return None


def spans(rows, lane):
    """(first bit time, last bit time, mode) of each stretch of one mode on one lane."""
    found = []
    for time, each, _, _, _, mode in rows:
        if each != lane:
            continue
        if found and found[-1][2] == mode:
            found[-1][1] = time
        else:
            if found:
                found[-1][1] = time
            found.append([time, time, mode])
    return [tuple(span) for span in found]


def run_case(case, workdir):
    trace = workdir / "trace"
    trace.mkdir(parents=True, exist_ok=True)
    (trace / f"{case}.csv").unlink(missing_ok=True)
    environment = dict(os.environ, LOGIC_TRACE=str(trace))
    done = subprocess.run([sys.executable, str(ROOT / "tb" / "logic.py"), "--case", case, "--workdir", str(workdir)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    result_path = workdir / "cases" / f"{case}.json"
    if done.returncode or not result_path.exists():
        raise TraceError(f"logic bench on {case} failed: {done.stdout.strip()} {done.stderr.strip()}")
    return json.loads(result_path.read_text()), trace / f"{case}.csv"


def plot(rows, notes, path, caption):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(9, 7.5), dpi=80, sharex=True)
    shades = {"idle": "1.0", "lock": "0.88", "train": "0.78", "mission": "1.0"}
    for axis in axes:
        for start, end, mode in spans(rows, 0):
            if mode in ("lock", "train"):
                axis.axvspan(start, end, color=shades[mode], zorder=0)
    for start, end, mode in spans(rows, 0):
        if mode in ("lock", "train"):
            axes[0].text((start + end) / 2, 16.2, mode, ha="center", fontsize=7)
        elif mode == "mission":
            axes[0].text(start + 40, 16.2, "mission, bit 0", ha="left", fontsize=7)

    colours = plt.get_cmap("tab10")
    for lane in range(LANES):
        mine = [row for row in rows if row[1] == lane]
        times = [row[0] for row in mine]
        width = 1.6 if lane == 0 else 0.7
        axes[0].plot(times, [row[2] for row in mine], drawstyle="steps-post", color=colours(lane), linewidth=width,
                     label=f"bit {lane}")
        known = [row for row in mine if row[4] is not None]
        axes[1].plot([row[0] for row in known], [row[4] for row in known], drawstyle="steps-post",
                     color=colours(lane), linewidth=width)
        axes[2].plot(times, [row[3] for row in mine], drawstyle="steps-post", color=colours(lane), linewidth=width)

    drift = note_value(notes, "drift_ui_per_bit")
    mission = [row for row in rows if row[1] == 0 and row[5] == "mission"]
    if drift and mission:
        start, last = mission[0][0], rows[-1][0]
        axes[2].plot([start, last], [mission[0][3], mission[0][3] + drift * CODES_PER_UI * (last - start)], "k:",
                     label=f"data drift, {drift:g} UI a bit")
        axes[2].legend(fontsize=7, loc="upper left")

    axes[0].set_ylabel("select code")
    axes[0].set_ylim(-0.5, 17.5)
    axes[0].legend(fontsize=6, ncol=8, loc="lower center", bbox_to_anchor=(0.5, 1.06))
    axes[1].set_ylabel("wrap count (loop filter)")
    axes[2].set_ylabel("unwrapped position (codes)")
    axes[2].set_xlabel("bit time (UI after bit 0 leaves the DRAM end)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.005, textwrap.fill(caption, 160), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=("drift_up", "drift_down"), default="drift_up")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "plots" / "training_trace"))
    parser.add_argument("--out", help="path stem of the CSV and PNG; doc/plots/training_trace_CASE without it")
    args = parser.parse_args()

    stamp = f"{' '.join(['python3 doc/plots/training_trace.py'] + sys.argv[1:])} at {revision()}"
    result, trace_path = run_case(args.case, pathlib.Path(args.workdir))
    notes, rows = read_trace(trace_path)
    verdict = "pass" if result["passed"] else "MISS (" + "; ".join(result["reasons"]) + ")"
    summary = (f"logic bench case {args.case} under Icarus: {verdict}, wraps up {result['rollovers_up']} and down "
               f"{result['rollovers_down']} after training, {result['errors']} of {result['compared']} words wrong")

    stem = pathlib.Path(args.out) if args.out else ROOT / "doc" / "plots" / f"training_trace_{args.case}"
    lines = [f"# {note}" for note in [stamp, summary] + notes] + [",".join(FIELDS)]
    lines += [",".join("" if value is None else f"{value:.3f}" if isinstance(value, float) else str(value)
                       for value in row) for row in rows]
    stem.with_suffix(".csv").write_text("\n".join(lines) + "\n")
    plot(rows, notes, stem.with_suffix(".png"), f"{stamp}. {summary}. " + ", ".join(notes))
    print(stamp, summary, sep="\n")
    return 0 if result["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
