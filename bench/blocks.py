#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import delay, lane, phase, rx, spice, zq  # noqa: E402
from model import estimates as model_estimates  # noqa: E402
from model import params  # noqa: E402

UI = params.UI
PULSE_BEFORE = 16
PULSE_AFTER = 23
PULSE_HIGH_RUN = 24
PULSE_KEEP = 20


class TrainingError(RuntimeError):
    pass


def pulse_bits():
    """A single 1 between runs of 0, then a run of 1 for the high level."""
    return np.array([0] * PULSE_BEFORE + [1] + [0] * PULSE_AFTER + [1] * PULSE_HIGH_RUN)


def pad_pulse(where, channel, odt_code):
    """One-bit pulse at the pad with ODT on, and the pad's settled low and high levels."""
    bits = pulse_bits()
    stop = lane.START + len(bits) * UI
    spice.run(where, "pad_pulse", lane.pad_deck(where, channel, odt_code, bits, stop))
    time, (pad,) = spice.wrdata(where.folder / "pad.txt", 1)
    return pulse_levels(time, pad, lane.START + PULSE_BEFORE * UI, lane.START + (PULSE_BEFORE + 1 + PULSE_AFTER) * UI)


def pulse_levels(time, pad, launch, high_start):
    """Pulse window, the low level just before the launch and the high level at the end of the run of 1."""
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    before = (time > launch - 2 * UI) & (time <= launch)
    last = time > high_start + (PULSE_HIGH_RUN - 2) * UI
    if before.sum() < 2 or last.sum() < 2:
        raise lane.link.MeasureError("pulse run too short for its settled levels")
    keep = (time >= launch - 2 * UI) & (time <= launch + PULSE_KEEP * UI)
    low, high = float(np.mean(pad[before])), float(np.mean(pad[last]))
    if not high > low:
        raise lane.link.MeasureError(f"pad high level {high:.3f} V is not above its low level {low:.3f} V")
    return {"pulse_time_s": time[keep].tolist(), "pulse_pad_v": pad[keep].tolist(), "low_v": low, "high_v": high,
            "launch_s": float(launch)}


def train(where, slice, tables, channel, name):
    """The RTL under cocotb: ZQ on the comparator's tables, then the phase on the model front end."""
    folder = where.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    slice.to_json(folder / "slice.json")
    (folder / "zq.json").write_text(json.dumps(tables))
    command = [sys.executable, str(spice.ROOT / "tb" / "train.py"), "--params", str(folder / "slice.json"),
               "--zq", str(folder / "zq.json"), "--out", str(folder / "codes.json"), "--channel", channel,
               "--workdir", str(folder / "work")]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True, env=dict(os.environ))
    (folder / "train.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "codes.json").exists():
        raise TrainingError(f"training failed (exit {done.returncode}); see {folder / 'train.log'}")
    return json.loads((folder / "codes.json").read_text())


def measure(where, channel):
    """Block simulations at the corner, the model, and the RTL's training on them."""
    tables = zq.decision_tables(where)
    zq_codes = train(where, params.Slice.nominal(), tables, channel, "train_zq")
    pd_code, pu_code = zq_codes["pd_code"], zq_codes["pu_code"]

    found = pad_pulse(where, channel, pu_code)
    found["vref_levels_v"] = lane.vref_table(where)
    found |= rx.model_inputs(where)
    timing = delay.model_inputs(where)
    edges = phase.model_inputs(where, lane.START)
    found |= {key: timing[key] for key in ("delay_a_rise_s", "delay_a_fall_s", "delay_b_rise_s", "delay_b_fall_s")}
    found |= {"ck_s": edges["ck_s"], "ckb_s": edges["ckb_s"]}
    slice = params.Slice(corner=where.name, vdd=where.vdd, vddq=where.vddq, ui_s=UI, odt_code=pu_code,
                         pd_code=pd_code, **found)

    started = time.process_time()
    figures = model_estimates.estimates(slice)
    figures["model_cpu_s"] = time.process_time() - started
    slice.trim_a, slice.trim_b, slice.vref_code = figures["trim_a"], figures["trim_b"], figures["vref_code"]
    slice.depth = figures["depth"]
    slice.to_json(where.folder / f"slice_{channel}.json")
    codes = train(where, slice, tables, channel, "train")
    if codes["depth"] != slice.depth:
        raise TrainingError(f"the RTL trained at depth {codes['depth']}, the model chose {slice.depth}")
    ohms = zq.driver_ohms(where, codes["pd_code"], codes["pu_code"])
    return slice, figures, codes, ohms, edges


def report(slice, figures, codes, ohms, edges):
    lines = [
        ("pd_code", codes["pd_code"]), ("pu_code", codes["pu_code"]),
        ("zq_range", int(codes["zq_range"])), ("zq_timeout", int(codes["zq_timeout"])),
        ("ron_pd_ohm", f"{ohms['ron_pd_ohm']:.2f}"), ("odt_ohm", f"{ohms['odt_ohm']:.2f}"),
        ("pd_lsb_pct", f"{ohms['pd_lsb_pct']:.3f}"), ("pu_lsb_pct", f"{ohms['pu_lsb_pct']:.3f}"),
        ("pd_at_end", ohms["pd_at_end"]), ("pu_at_end", ohms["pu_at_end"]),
        ("vref_code", slice.vref_code), ("trim_a", slice.trim_a), ("trim_b", slice.trim_b),
        ("phase_code", codes["phase_code"][0]), ("depth", codes["depth"]),
        ("model_eye_height_mv", f"{figures['model_eye_height_mv']:.1f}"),
        ("model_eye_width_ui", f"{figures['model_eye_width_ui']:.4f}"),
        ("jtol_lf_uipp", f"{figures['jtol_lf_uipp']:.3f}"),
        ("jtol_lf_worst_seed", figures["jtol_lf_worst_seed"]),
        ("jtol_lf_at_limit", figures["jtol_lf_at_limit"]),
        ("jtol_hf_uipp", f"{figures['jtol_hf_uipp']:.3f}"),
        ("jtol_hf_worst_seed", figures["jtol_hf_worst_seed"]),
        ("jtol_hf_at_limit", figures["jtol_hf_at_limit"]),
        ("jtol_seeds", figures["jtol_seeds"]),
        ("jtol_hf_threshold_up_uipp", f"{figures['jtol_hf_threshold_up_uipp']:.3f}"),
        ("jtol_hf_threshold_down_uipp", f"{figures['jtol_hf_threshold_down_uipp']:.3f}"),
        *[(f"jtol_{band}_d{depth}_uipp", f"{figures[f'jtol_{band}_d{depth}_uipp']:.3f}")
          for band in ("lf", "hf") for depth in (1, 2, 3)],
        ("model_tap_c_eye_width_ui", f"{figures['model_tap_c_eye_width_ui']:.4f}"),
        ("budget_hf_uipp", f"{figures['budget_hf_uipp']:.3f}"),
        ("lf_closest_approach_ui", f"{figures['lf_closest_approach_ui']:.4f}"),
        ("lf_even_bound_ui", f"{figures['lf_even_bound_ui']:.4f}"),
        ("loop_latency_bits", figures["loop_latency_bits"]),
        ("phase_inl_ui", f"{edges['inl_ui']:.4f}"), ("phase_skew_ui", f"{edges['skew_ui']:.4f}"),
        ("model_cpu_s", f"{figures['model_cpu_s']:.1f}"),
    ]
    for name, value in lines:
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", choices=sorted(lane.CHANNELS), default="long")
    args = parser.parse_args()
    where = spice.corner()
    report(*measure(where, args.channel))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lane.link.MeasureError, params.ParameterError, TrainingError, ValueError) as error:
        print(f"blocks failed: {error}", file=sys.stderr)
        sys.exit(1)
