"""Writes doc/plots/channel_loss.png, the insertion loss of both channel models to 3 GHz."""

import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import channels

NAMES = ("short", "long")
MARK = 800e6


def deck():
    lines = ["channel loss plot"]
    for name in NAMES:
        lines += [f".include {ROOT / 'bench' / f'channel_{name}.spice'}",
                  f"vsrc_{name} src_{name} 0 dc 0 ac 1",
                  f"rsrc_{name} src_{name} in_{name} 40",
                  f"x{name} in_{name} out_{name} 0 channel_{name}",
                  f"rload_{name} out_{name} 0 40"]
    lines += [".control", "set num_threads=1", "ac lin 301 0 3g"]
    for name in NAMES:
        lines += [f"let s21_{name} = 2*v(out_{name})/v(src_{name})", f"wrdata s21_{name}.txt s21_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    sweeps = {}
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "loss.sp").write_text(deck())
        done = subprocess.run(["ngspice", "-b", "loss.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"ngspice failed:\n{done.stdout}{done.stderr}")
        for name in NAMES:
            sweeps[name] = channels.read_s21(folder / f"s21_{name}.txt")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, (frequency, s21) in sweeps.items():
        loss = [channels.loss_db(frequency, s21, at) for at in frequency]
        line, = axes.plot(frequency / 1e9, loss, label=f"channel_{name}")
        at_mark = channels.loss_db(frequency, s21, MARK)
        axes.plot(MARK / 1e9, at_mark, "o", color=line.get_color())
        axes.annotate(f"{at_mark:.2f} dB", (MARK / 1e9, at_mark), textcoords="offset points", xytext=(-62, 8))

    axes.axvline(MARK / 1e9, color="0.7", linewidth=0.8, zorder=0)
    axes.set_xlim(0, 3)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB), 40 ohm ports")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"))


if __name__ == "__main__":
    main()
