"""Writes the pad eye PNG (doc/plots/eye_tt.png) from a lane run folder's lane_long.txt."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from bench import lane, spice  # noqa: E402
from model import link  # noqa: E402


def main(folder, output):
    folder = pathlib.Path(folder)
    time, waves = spice.wrdata(folder / "lane_long.txt", len(lane.SAVES))
    data = dict(zip(lane.SAVES, waves))
    start, end, _ = lane.window(lane.LANE_BITS)
    keep = (time > start) & (time < end)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for axis, name, title in ((axes[0], "v(pad)", "receiver pad"), (axes[1], "v(xdq.xrx.tap_c)", "tap C")):
        phase = np.mod(time[keep] - lane.START, 2 * link.UI) / link.UI
        wave = data[name][keep]
        order = np.argsort(time[keep])
        breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
        for segment in np.split(order, breaks):
            axis.plot(phase[segment], wave[segment], color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_xlim(0, 2)
        axis.set_xlabel("time (UI)")
        axis.set_ylabel("V")
        axis.set_title(f"{title}, {folder.name}")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
