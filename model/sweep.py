import argparse
import csv
import dataclasses
import io
import pathlib
import subprocess
import sys
import textwrap
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import frontend, loop, pda  # noqa: E402
from model.estimates import HF_HZ, LF_HZ  # noqa: E402
from model.params import Slice  # noqa: E402

INTERVALS_UI = [0.10, 0.15, 0.20, 0.2125, 0.25, 0.2875, 0.30, 0.35, 0.40]
UPDATES = [8, 16, 32]
DEPTHS = [1, 2, 3]
FREQUENCIES_HZ = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6]
SPECIFIED = [(LF_HZ, 2.0), (HF_HZ, 0.15)]
STRETCH = (HF_HZ, 0.25)
RELATIVE = 0.02
RESOLUTION_UIPP = 0.01
LIMIT_UIPP = 64.0


def with_interval(slice, interval_ui):
    """The slice with both delay cells at interval_ui for either edge at their trims."""
    changes = {}
    for cell, trim in (("a", slice.trim_a), ("b", slice.trim_b)):
        for edge in ("rise", "fall"):
            table = list(getattr(slice, f"delay_{cell}_{edge}_s"))
            table[trim] = interval_ui * slice.ui_s
            changes[f"delay_{cell}_{edge}_s"] = table
    return dataclasses.replace(slice, **changes)


def tolerance(corners, frequency, depth, update_bits):
    """Worse of the threshold corners, and whether the search stopped at its limit."""
    found = [loop.tolerance(corner, frequency, depth=depth, update_bits=update_bits, resolution=RESOLUTION_UIPP,
                            relative=RELATIVE, first_uipp=0.125, limit_uipp=LIMIT_UIPP) for corner in corners]
    return min(value for value, _ in found), any(bound for _, bound in found)


def sweep(slice):
    trim_a, trim_b, vref_code = frontend.chosen_codes(slice)
    slice = dataclasses.replace(slice, trim_a=trim_a, trim_b=trim_b, vref_code=vref_code)
    rows = []
    for interval in INTERVALS_UI:
        corners = loop.slicing_corners(with_interval(slice, interval), pda.slice_eye(slice))
        for update_bits in UPDATES:
            for depth in DEPTHS:
                for kind, frequency in (("lf", LF_HZ), ("hf", HF_HZ)):
                    value, bound = tolerance(corners, frequency, depth, update_bits)
                    rows.append((kind, interval, update_bits, depth, frequency, value, int(bound)))
                    print(f"{kind} interval {interval:.4f} M {update_bits} D {depth}: {value:.3f} UIpp", flush=True)

    corners = loop.slicing_corners(with_interval(slice, 0.25), pda.slice_eye(slice))
    for depth in DEPTHS:
        for frequency in FREQUENCIES_HZ:
            value, bound = tolerance(corners, frequency, depth, loop.UPDATE_BITS)
            rows.append(("frequency", 0.25, loop.UPDATE_BITS, depth, frequency, value, int(bound)))
            print(f"frequency {frequency / 1e6:g} MHz D {depth}: {value:.3f} UIpp", flush=True)
    return rows


def plot(rows, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(12, 3.8), dpi=80)
    styles = {8: ":", 16: "-", 32: "--"}
    colours = {1: "tab:blue", 2: "tab:green", 3: "tab:red"}
    for panel, kind, name in ((0, "lf", "0.5 MHz"), (1, "hf", "50 MHz")):
        for update_bits in UPDATES:
            for depth in DEPTHS:
                chosen = [row for row in rows if row[0] == kind and row[2] == update_bits and row[3] == depth]
                axes[panel].plot([row[1] for row in chosen], [row[5] for row in chosen], styles[update_bits],
                                 color=colours[depth], marker=".", label=f"M {update_bits}, D {depth}")
        axes[panel].set_xlabel("detection interval (UI)")
        axes[panel].set_ylabel(f"tolerance at {name} (UIpp)")
        axes[panel].grid(alpha=0.3)
    axes[0].axhline(2.0, color="k", linewidth=0.8)
    axes[1].axhline(0.15, color="k", linewidth=0.8)
    axes[1].axhline(0.25, color="k", linewidth=0.8, linestyle="--")
    axes[0].legend(fontsize=6, ncol=3)

    for depth in DEPTHS:
        chosen = [row for row in rows if row[0] == "frequency" and row[3] == depth]
        axes[2].loglog([row[4] for row in chosen], [row[5] for row in chosen], color=colours[depth], marker=".",
                       label=f"D {depth}")
    axes[2].plot([point[0] for point in SPECIFIED], [point[1] for point in SPECIFIED], "k^", label="specified")
    axes[2].plot([STRETCH[0]], [STRETCH[1]], "kv", fillstyle="none", label="stretch")
    axes[2].set_xlabel("jitter frequency (Hz)")
    axes[2].set_ylabel("tolerance (UIpp)")
    axes[2].grid(alpha=0.3, which="both")
    axes[2].legend(fontsize=7, title="M 16, interval 0.25 UI", title_fontsize=7)
    figure.suptitle(textwrap.fill(title, 150), fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.93))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    # a palette image keeps the committed plot near 30 kB
    from PIL import Image

    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


def revision():
    """The commit, marked dirty when the model's own files differ from it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "model"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode or changed.returncode:
        return "no commit"
    return done.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--params", help="slice parameters in JSON; the nominal slice without it")
    choice.add_argument("--pole-ps", type=float, help="the nominal slice with its pulse through a single pole")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "jtol_sweep"), help="path stem of the CSV and PNG")
    args = parser.parse_args()
    if args.params:
        slice = Slice.from_json(args.params)
    elif args.pole_ps:
        slice = Slice.single_pole(args.pole_ps * 1e-12)
    else:
        slice = Slice.nominal()

    started = time.process_time()
    rows = sweep(slice)
    seconds = time.process_time() - started
    command = " ".join(["python3 model/sweep.py"] + sys.argv[1:])
    note = (f"{command} at {revision()}, corner {slice.corner}, 5 ps rms random jitter, pass at an estimated "
            f"error rate of 1e-12 and the worse of +-33 mV threshold error, {seconds:.0f} CPU s")

    stem = pathlib.Path(args.out)
    with open(stem.with_suffix(".csv"), "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(["sweep", "interval_ui", "update_bits", "depth", "frequency_hz", "jtol_uipp", "at_limit"])
        for row in rows:
            writer.writerow([row[0], f"{row[1]:.4f}", row[2], row[3], f"{row[4]:.4g}", f"{row[5]:.4f}", row[6]])
    plot(rows, stem.with_suffix(".png"), note)
    print(note)


if __name__ == "__main__":
    main()
