import argparse
import csv
import hashlib
import pathlib
import re
import sys
import textwrap
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, link, loop, pda  # noqa: E402
from model.estimates import DEPTHS, choose_depth, tolerances  # noqa: E402
from model.params import UI, Slice  # noqa: E402
from model.sweep import revision  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PAIRS = {"ck": False, "ck and ckb": True}
FIELDS = ["corner", "latency_bits", "pairs", "depth", "chosen", "jtol_lf_uipp", "lf_at_limit", "jtol_hf_up_uipp",
          "jtol_hf_down_uipp", "jtol_hf_uipp"]
# lane power by block at tt that the second pair repeats: its slicers and their two deser4
POWER_FIGURES = ("power_xedge_uw", "power_xdes_early_uw", "power_xdes_late_uw", "tap_energy_pj_per_bit",
                 "rx_energy_pj_per_bit")
BIT_RATE = 1 / UI


def corner_rows(slice, latency_bits=None):
    """Both tolerances at D = 1, 2, 3 with one pair and with two, and the depth each would train, at
    the corner's loop latency or at latency_bits."""
    eye = pda.slice_eye(slice)
    latency = budget.latency_bits(slice.corner) if latency_bits is None else latency_bits
    if latency < 3 or latency % 2 == 0:
        raise ValueError(f"a loop latency of {latency} bits does not end on an odd bit")
    rows = []
    for pairs, ckb_pair in PAIRS.items():
        found = {}
        for depth in DEPTHS:
            lf, bound, hf, _ = tolerances(slice, eye, depth, loop.UPDATE_BITS, ckb_pair=ckb_pair,
                                          latency_periods=(latency - 1) // 2)
            found[depth] = (lf, bound, hf)
            print(f"{slice.corner} {pairs} D {depth}: {lf:.3f} and {min(hf):.3f} UIpp", flush=True)
        chosen = choose_depth(found)
        for depth, (lf, bound, hf) in found.items():
            rows.append({"corner": slice.corner, "latency_bits": latency, "pairs": pairs,
                         "depth": depth, "chosen": int(depth == chosen), "jtol_lf_uipp": f"{lf:.4f}",
                         "lf_at_limit": int(bound), "jtol_hf_up_uipp": f"{hf[0]:.4f}",
                         "jtol_hf_down_uipp": f"{hf[1]:.4f}", "jtol_hf_uipp": f"{min(hf):.4f}"})
    return rows


def lane_figures(path):
    """The lane's power figures that the estimate scales, each printed once as name = number."""
    text = pathlib.Path(path).read_text()
    found = {}
    for name in POWER_FIGURES:
        hits = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, flags=re.M)
        if len(hits) != 1:
            raise link.MeasureError(f"{path}: {len(hits)} lines give {name}")
        found[name] = float(hits[0])
    return found


def pair_cost(figures):
    """Power and energy of the second pair, scaled from the first: its two slicers and two deser4.

    The DLL tap lines see phase_mux's first stage of ckb, which has ck's gate area already, so the
    tap drivers' energy is not scaled. ckb's output stage, now at 0.6 of ck's load, would grow to
    ck's; that share is left out, and the bound beside it scales the tap drivers' energy by the
    0.4 of a ck load added to the 1.6 that ck and ckb carry today."""
    power = figures["power_xedge_uw"] + figures["power_xdes_early_uw"] + figures["power_xdes_late_uw"]
    energy = power * 1e-6 / BIT_RATE * 1e12
    bound = energy + figures["tap_energy_pj_per_bit"] * 0.4 / 1.6
    return {"added_power_uw": power, "added_energy_pj_per_bit": energy, "added_energy_bound_pj_per_bit": bound,
            "rx_energy_pj_per_bit": figures["rx_energy_pj_per_bit"]}


def write_csv(path, rows, notes):
    with open(path, "w", newline="") as handle:
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.5, 3.6))
    width = 0.13
    for side, (field, row_uipp, label) in enumerate((("jtol_lf_uipp", 2.0, "0.5 MHz"), ("jtol_hf_uipp", 0.15, "50 MHz"))):
        axis = axes[side]
        for slot, (pairs, depth) in enumerate((pairs, depth) for pairs in PAIRS for depth in DEPTHS):
            values = [float(next(row[field] for row in rows if row["corner"] == corner and row["pairs"] == pairs
                                 and row["depth"] == depth)) for corner in CORNERS]
            offsets = [index + (slot - 2.5) * width for index in range(len(CORNERS))]
            axis.bar(offsets, values, width, label=f"{pairs}, D = {depth}", color=f"C{depth - 1}",
                     hatch="//" if PAIRS[pairs] else None, edgecolor="black", linewidth=0.4)
        axis.axhline(row_uipp, color="black", linestyle="--", linewidth=0.8)
        axis.set_xticks(range(len(CORNERS)), CORNERS)
        axis.set_ylabel(f"jtol at {label} (UIpp)")
    axes[0].legend(fontsize=6, ncol=2)
    figure.suptitle(textwrap.fill(title, 170), fontsize=5)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--slices", nargs=3, required=True, metavar=("TT", "SS", "FF"),
                        help="the blocks bench's slice JSON at tt, ss and ff")
    parser.add_argument("--sources", nargs=3, required=True, metavar=("TT", "SS", "FF"),
                        help="the run that wrote each slice, named in the CSV")
    parser.add_argument("--lane", required=True, help="command.log of the lane at tt, for the power split")
    parser.add_argument("--lane-source", required=True, help="the run that wrote the lane's log")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "ckb_study"))
    parser.add_argument("--latency-bits", type=int, help="one loop latency for every corner, in place of each corner's")
    args = parser.parse_args()

    cost = pair_cost(lane_figures(args.lane))
    started = time.process_time()
    rows = []
    slices = []
    for corner, path, source in zip(CORNERS, args.slices, args.sources):
        slice = Slice.from_json(path)
        if slice.corner != corner:
            raise link.MeasureError(f"{path} holds the slice of {slice.corner}, not {corner}")
        slices.append(f"{corner} {source}, sha256 {hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]}")
        rows += corner_rows(slice, args.latency_bits)
    seconds = time.process_time() - started

    latency = "of the corner" if args.latency_bits is None else f"{args.latency_bits} bits at every corner"
    command = " ".join(["python3 model/ckb_study.py"] + [f"'{word}'" if " " in word else word for word in sys.argv[1:]])
    notes = [f"{command} at {revision()}",
             "slices: " + "; ".join(slices),
             f"worst of seeds 1 to {len(loop.SEEDS)}, 5 ps rms random jitter, the blocks bench's scan, 0.5 MHz at the own Vref, 50 MHz at "
             f"the worse of Vref 42.5 mV above and below the eye centre, loop latency {latency}, {seconds:.0f} CPU s",
             "pairs: ck is the slice as built, ck and ckb adds a second early/late pair on ckb whose flags join "
             "every update; chosen is the depth the model would train",
             f"cost estimate of the second pair at tt from {args.lane_source}: its slicers and two deser4 "
             f"{cost['added_power_uw']:.1f} uW, {cost['added_energy_pj_per_bit']:.3f} pJ/bit on "
             f"{cost['rx_energy_pj_per_bit']:.3f}, up to {cost['added_energy_bound_pj_per_bit']:.3f} pJ/bit with "
             "ckb's output load scaled into the tap drivers"]
    stem = pathlib.Path(args.out)
    write_csv(stem.with_suffix(".csv"), rows, notes)
    plot(rows, stem.with_suffix(".png"), " ".join(notes[:1]))
    print("\n".join(notes))


if __name__ == "__main__":
    try:
        main()
    except (link.MeasureError, OSError, ValueError) as error:
        print(f"ckb study failed: {error}", file=sys.stderr)
        sys.exit(1)
