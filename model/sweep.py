import argparse
import csv
import dataclasses
import hashlib
import io
import pathlib
import subprocess
import sys
import textwrap
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import frontend, loop, pda  # noqa: E402
from model.estimates import HF_HZ, HF_ROW_UIPP, HF_STEP_UIPP, LF_HZ, LF_ROW_UIPP, LF_STEP_UIPP  # noqa: E402
from model.params import Slice  # noqa: E402

INTERVALS_UI = [0.10, 0.15, 0.20, 0.2125, 0.25, 0.2875, 0.30, 0.35, 0.40]
UPDATES = [8, 16, 32]
DEPTHS = [1, 2, 3]
# the 1-1.5-2-3-5-7 series is near log spaced and holds both specified frequencies
FREQUENCIES_HZ = [float(round(mantissa * 10 ** exponent)) for exponent in range(5, 8)
                  for mantissa in (1, 1.5, 2, 3, 5, 7)] + [1e8]
ROWS_UIPP = {LF_HZ: LF_ROW_UIPP, HF_HZ: HF_ROW_UIPP}
STRETCH = (HF_HZ, 0.25)
THRESHOLDS = ("own", "up", "down")
LIMIT_UIPP = 64.0
FIELDS = ["interval_ui", "update_bits", "depth", "threshold", "frequency_hz", "jtol_uipp", "at_limit", "row_uipp",
          "meets_row", "meets_stretch"]


class RevisionError(RuntimeError):
    pass


@dataclasses.dataclass
class Point:
    interval_ui: object
    update_bits: int
    depth: int
    threshold: str
    frequency_hz: float
    jtol_uipp: float
    at_limit: bool


def with_interval(slice, interval_ui):
    """The slice with both delay cells at interval_ui for either edge at their trims."""
    changes = {}
    for cell, trim in (("a", slice.trim_a), ("b", slice.trim_b)):
        for edge in ("rise", "fall"):
            table = list(getattr(slice, f"delay_{cell}_{edge}_s"))
            table[trim] = interval_ui * slice.ui_s
            changes[f"delay_{cell}_{edge}_s"] = table
    return dataclasses.replace(slice, **changes)


def trimmed(slice):
    """The slice at its own trims and Vref code, the model's choice where it holds none."""
    trim_a, trim_b, vref_code = frontend.chosen_codes(slice)
    return dataclasses.replace(slice, trim_a=trim_a, trim_b=trim_b, vref_code=vref_code)


def threshold_slices(slice):
    """The slice at its own Vref level, then 42.5 mV above and below the eye's vertical centre."""
    up, down = loop.slicing_corners(slice, pda.slice_eye(slice))
    return dict(zip(THRESHOLDS, (slice, up, down)))


def step_uipp(frequency):
    """0.05 UIpp at 0.5 MHz scaled as 1 / f, as the low-frequency tolerance scales, and never under
    0.01 UIpp, which gives the blocks bench's steps at 0.5 and 50 MHz."""
    return max(HF_STEP_UIPP, LF_STEP_UIPP * LF_HZ / frequency)


def search(slice, frequency, depth, update_bits):
    """The model's tolerance scan over the blocks bench's eight seeds; at 0.5 and 50 MHz it finds the
    bench's own figures."""
    found = loop.tolerance(slice, frequency, step_uipp(frequency), LIMIT_UIPP, depth=depth, update_bits=update_bits)
    return found.uipp, found.at_limit


def judge(frequency, jtol_uipp):
    """The specification's figure at this frequency, and whether the tolerance meets it and the stretch
    figure; None where the specification gives no figure."""
    row = ROWS_UIPP.get(frequency)
    if row is None:
        return None, None, None
    stretch = jtol_uipp >= STRETCH[1] if frequency == STRETCH[0] else None
    return row, jtol_uipp >= row, stretch


def worse(points):
    """Per setting and frequency, the worse of the thresholds 42.5 mV up and down, as threshold 'worse'."""
    found = {}
    for point in points:
        if point.threshold not in ("up", "down"):
            continue
        key = (point.interval_ui, point.update_bits, point.depth, point.frequency_hz)
        held = found.get(key)
        if held is None or point.jtol_uipp < held.jtol_uipp:
            found[key] = dataclasses.replace(point, threshold="worse")
    return list(found.values())


def frequency_sweep(slice, frequencies=FREQUENCIES_HZ, depths=DEPTHS, update_bits=loop.UPDATE_BITS):
    points = []
    for threshold, each in threshold_slices(slice).items():
        for depth in depths:
            for frequency in frequencies:
                value, bound = search(each, frequency, depth, update_bits)
                points.append(Point("trimmed", update_bits, depth, threshold, frequency, value, bound))
                print(f"{threshold} D {depth} {frequency / 1e6:g} MHz: {value:.3f} UIpp", flush=True)
    return points


def interval_sweep(slice, intervals=INTERVALS_UI, updates=UPDATES, depths=DEPTHS):
    points = []
    for interval in intervals:
        for threshold, each in threshold_slices(with_interval(slice, interval)).items():
            for update_bits in updates:
                for depth in depths:
                    for frequency in (LF_HZ, HF_HZ):
                        value, bound = search(each, frequency, depth, update_bits)
                        points.append(Point(interval, update_bits, depth, threshold, frequency, value, bound))
                        print(f"interval {interval:.4f} {threshold} M {update_bits} D {depth} "
                              f"{frequency / 1e6:g} MHz: {value:.3f} UIpp", flush=True)
    return points


def cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return int(value)
    if isinstance(value, float):
        return f"{value:.4f}"
    return value


def write_csv(path, points, notes):
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for point in points:
            row, meets, stretch = judge(point.frequency_hz, point.jtol_uipp)
            writer.writerow([cell(point.interval_ui), point.update_bits, point.depth, point.threshold,
                             f"{point.frequency_hz:.4g}", f"{point.jtol_uipp:.4f}", int(point.at_limit), cell(row),
                             cell(meets), cell(stretch)])


def trimmed_intervals(slice):
    """Cell A's and cell B's rising and falling delays at their trims, in UI."""
    return {f"{name}_{edge}": getattr(slice, f"delay_{name}_{edge}_s")[trim] / slice.ui_s
            for name, trim in (("a", slice.trim_a), ("b", slice.trim_b)) for edge in ("rise", "fall")}


def plot_frequency(points, path, caption, chosen_depth, chosen_name):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=90)
    colours = {1: "tab:blue", 2: "tab:green", 3: "tab:red"}
    styles = {"own": "-", "worse": "--"}
    shown = [point for point in points + worse(points) if point.threshold in styles]
    for depth in DEPTHS:
        for threshold, style in styles.items():
            chosen = sorted((p for p in shown if p.depth == depth and p.threshold == threshold),
                            key=lambda p: p.frequency_hz)
            label = f"D {depth}{f' ({chosen_name})' if depth == chosen_depth else ''}, " + (
                "own threshold" if threshold == "own" else "Vref 42.5 mV off, worse side")
            axes.loglog([p.frequency_hz for p in chosen], [p.jtol_uipp for p in chosen], style, color=colours[depth],
                        linewidth=2.0 if depth == chosen_depth else 1.0, marker=".", label=label)
            bounds = [p for p in chosen if p.at_limit]
            axes.plot([p.frequency_hz for p in bounds], [p.jtol_uipp for p in bounds], "^", color=colours[depth])

    # the specification's rows use the own threshold at 0.5 MHz and the worse side at 50 MHz
    row_threshold = {LF_HZ: "own", HF_HZ: "worse"}
    for frequency, threshold in row_threshold.items():
        for point in shown:
            if point.frequency_hz == frequency and point.threshold == threshold and point.depth == chosen_depth:
                _, meets, _ = judge(frequency, point.jtol_uipp)
                axes.plot(point.frequency_hz, point.jtol_uipp, "o", markersize=11, fillstyle="none",
                          color="k" if meets else "r")
                axes.annotate(f"{point.jtol_uipp:.3f}{'' if meets else ' misses'}", (frequency, point.jtol_uipp),
                              textcoords="offset points", xytext=(8, 6), fontsize=8)
    axes.plot(list(ROWS_UIPP), list(ROWS_UIPP.values()), "k*", markersize=11, label="specified")
    axes.plot([STRETCH[0]], [STRETCH[1]], "*", color="0.5", markersize=11, fillstyle="none", label="stretch")
    axes.set_xlabel("sinusoidal jitter frequency (Hz)")
    axes.set_ylabel("jitter tolerance (UIpp)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.text(0.01, 0.01, textwrap.fill(caption, 150), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def plot_interval(points, path, caption, delays):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(13, 4.4), dpi=80)
    styles = {8: ":", 16: "-", 32: "--"}
    colours = {1: "tab:blue", 2: "tab:green", 3: "tab:red"}
    panels = ((LF_HZ, "own", "0.5 MHz, own threshold"), (LF_HZ, "worse", "0.5 MHz, Vref 42.5 mV off, worse side"),
              (HF_HZ, "worse", "50 MHz, Vref 42.5 mV off, worse side"))
    every = points + worse(points)
    for axis, (frequency, threshold, name) in zip(axes, panels):
        for update_bits in UPDATES:
            for depth in DEPTHS:
                chosen = sorted((p for p in every if p.frequency_hz == frequency and p.threshold == threshold
                                 and p.update_bits == update_bits and p.depth == depth), key=lambda p: p.interval_ui)
                axis.plot([p.interval_ui for p in chosen], [p.jtol_uipp for p in chosen], styles[update_bits],
                          color=colours[depth], marker=".", label=f"M {update_bits}, D {depth}")
                missed = [p for p in chosen if not judge(frequency, p.jtol_uipp)[1]]
                axis.plot([p.interval_ui for p in missed], [p.jtol_uipp for p in missed], "x", color=colours[depth])
        axis.axvspan(min(delays), max(delays), color="0.85", label="slice's own delays")
        axis.axhline(ROWS_UIPP[frequency], color="k", linewidth=0.8)
        if frequency == STRETCH[0]:
            axis.axhline(STRETCH[1], color="k", linewidth=0.8, linestyle="--")
        axis.set_xlabel("detection interval (UI)")
        axis.set_ylabel("jitter tolerance (UIpp)")
        axis.set_title(f"{name}; x misses {ROWS_UIPP[frequency]:g} UIpp", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=6, ncol=3)
    figure.text(0.01, 0.01, textwrap.fill(caption, 180), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    # a palette image keeps the committed plot near 30 kB
    from PIL import Image

    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=48).save(path, optimize=True)


def revision(root=ROOT):
    """The short commit, with +changes when a tracked file differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True)
    if head.returncode or changed.returncode or not head.stdout.strip():
        raise RevisionError(f"no commit at {root}: {(head.stderr or changed.stderr).strip()}")
    return head.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--params", help="slice parameters in JSON; the nominal slice without it")
    choice.add_argument("--pole-ps", type=float, help="the nominal slice with its pulse through a single pole")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "jtol"),
                        help="path stem; the sweeps write STEM_frequency and STEM_interval, each a CSV and a PNG")
    parser.add_argument("--sweep", choices=("frequency", "interval", "both"), default="both")
    args = parser.parse_args()
    if args.params:
        slice = Slice.from_json(args.params)
        source = f"slice sha256 {hashlib.sha256(pathlib.Path(args.params).read_bytes()).hexdigest()[:12]}"
    elif args.pole_ps:
        slice = Slice.single_pole(args.pole_ps * 1e-12)
        source = "built-in slice"
    else:
        slice = Slice.nominal()
        source = "built-in slice"
    slice = trimmed(slice)
    depth = loop.DEPTH if slice.depth is None else slice.depth
    chosen = "default" if slice.depth is None else "trained"
    command = " ".join(["python3 model/sweep.py"] + sys.argv[1:])
    stamp = f"{command} at {revision()}"
    conditions = (f"corner {slice.corner}, {source}, 5 ps rms random jitter, pass with no error in the run and an "
                  f"estimated error rate of 1e-12 at most for each of {len(loop.SEEDS)} seeds, scanned from zero in "
                  f"steps of {LF_STEP_UIPP} UIpp at {LF_HZ / 1e6:g} MHz to {HF_STEP_UIPP} at {HF_HZ / 1e6:g} MHz "
                  f"up to {LIMIT_UIPP:g}, the last step bisected {loop.HALVINGS} times")
    delays = ", ".join(f"{name} {value:.4f}" for name, value in trimmed_intervals(slice).items())
    stem = pathlib.Path(args.out)

    if args.sweep in ("frequency", "both"):
        started = time.process_time()
        points = frequency_sweep(slice)
        seconds = time.process_time() - started
        notes = [stamp, f"{conditions}, {seconds:.0f} CPU s",
                 f"M {loop.UPDATE_BITS}, trims a {slice.trim_a} b {slice.trim_b}, delays at the trims (UI) {delays}, "
                 f"Vref code {slice.vref_code}, {chosen} depth {depth}",
                 "threshold own is the slice's Vref code, up and down put Vref 42.5 mV above and below the eye centre; "
                 "the 0.5 MHz row is judged at own and the 50 MHz row at the worse of up and down"]
        path = stem.parent / f"{stem.name}_frequency"
        write_csv(path.with_suffix(".csv"), points, notes)
        plot_frequency(points, path.with_suffix(".png"), " ".join(notes), depth, chosen)
        print(notes[0], notes[1], sep="\n")

    if args.sweep in ("interval", "both"):
        started = time.process_time()
        points = interval_sweep(slice)
        seconds = time.process_time() - started
        notes = [stamp, f"{conditions}, {seconds:.0f} CPU s",
                 f"both delay cells set to the interval for either edge at trims a {slice.trim_a} b {slice.trim_b}, "
                 f"Vref code {slice.vref_code}",
                 "threshold own is the slice's Vref code, up and down put Vref 42.5 mV above and below the eye centre"]
        path = stem.parent / f"{stem.name}_interval"
        write_csv(path.with_suffix(".csv"), points, notes)
        plot_interval(points, path.with_suffix(".png"), " ".join(notes), list(trimmed_intervals(slice).values()))
        print(notes[0], notes[1], sep="\n")


if __name__ == "__main__":
    main()
