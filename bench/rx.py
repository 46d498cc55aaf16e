import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from bench import spice

UI = 625e-12
VREF_FRACTION = 0.68
SWEEP_SPAN = 0.1
SWEEP_STEP = 0.25e-3
SWING = 0.3
EDGE = 80e-12
SETTLE = 3e-9
STOP = 9e-9

# Tap E is loaded by copies of the delay_cell first inverter and the slicer input devices, since the rx bench
# netlist holds only bias and rx_amp. The slicer copies are its earlier 2 um standard-threshold inputs; the
# slicer now has 3 um low-threshold inputs, so this load is a few fF light (listed as rx_bench_load).
LOAD = """
.subckt tap_load tap vdd vss
xcelln inner tap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcellp inner tap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnextn next inner vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xnextp next inner vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xslicer1 vss tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslicer2 vss tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire tap vss 10f
.ends tap_load
"""


def read_columns(path, columns):
    """Time (or sweep) axis and `columns` vectors from an ngspice wrdata file, with a clear error on bad text."""
    try:
        return spice.wrdata(path, columns)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is not a numeric wrdata file: {error}") from None


def trip_point(x, y, level):
    """The x at which y crosses level, by linear interpolation; the curve must cross exactly once."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise spice.SimulationError("transfer curve is empty, uneven or not finite")
    above = y > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if len(index) != 1:
        raise spice.SimulationError(f"transfer curve crosses {level:.3f} V {len(index)} times, expected once")
    i = index[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def offset_mv(path, level):
    """Input offset in mV from a DC sweep file holding v(out) and v(vref) against the swept inp."""
    sweep, (out, vref) = read_columns(path, 2)
    return 1e3 * (trip_point(sweep, out, level) - float(np.mean(vref)))


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level upward (rising) or downward."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def edge_delays(t, pad, out, pad_level, out_level, start):
    """Mean rising and falling delay from pad crossings to out crossings after start."""
    delays = []
    for rising in (True, False):
        inputs = crossings(t, pad, pad_level, rising)
        outputs = crossings(t, out, out_level, rising)
        outputs = outputs[outputs > start]
        each = []
        for edge in outputs:
            before = inputs[inputs < edge]
            if len(before):
                each.append(edge - before[-1])
        if len(each) < 2:
            raise spice.SimulationError(f"fewer than two {'rising' if rising else 'falling'} output edges after {start * 1e9:.1f} ns")
        delays.append(float(np.mean(each)))
    return delays[0], delays[1]


def deck(vref):
    low, high = vref - SWING / 2, vref + SWING / 2
    width = UI - EDGE
    return f"""
{LOAD}
vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}
vamp vamp 0 {{vdd}}
xbias vmid vhalfq nbias vdd vddq 0 bias

* vref through the ladder's source resistance
vvref vref_source 0 {vref}
rvref vref_source vref 1k

* dq receiver under test
vpad pad_source 0 dc {vref} pulse({low} {high} 1n {EDGE} {EDGE} {width} {2 * UI})
rpad pad_source pad 40
xdq pad vref tap_e nbias vamp 0 rx_amp
xload_e tap_e vdd 0 tap_load

* strobe receiver sharing nbias
vdqst dqst_source 0 {high}
rdqst dqst_source dqst 1k
vdqsc dqsc_source 0 {low}
rdqsc dqsc_source dqsc 1k
xdqs dqst dqsc dqs nbias vdd 0 rx_amp
xload_dqs dqs vdd 0 tap_load

.control
dc vpad {vref - SWEEP_SPAN} {vref + SWEEP_SPAN} {SWEEP_STEP}
wrdata sweep.txt v(tap_e) v(vref)
tran 1p {STOP}
wrdata edges.txt v(pad) v(tap_e)
meas tran amp_current avg i(vamp) from={SETTLE} to={SETTLE + 8 * UI}
.endc
"""


def main():
    where = spice.corner()
    vref = VREF_FRACTION * where.vddq
    where.folder.mkdir(parents=True, exist_ok=True)
    for name in ("sweep.txt", "edges.txt"):
        (where.folder / name).unlink(missing_ok=True)
    log = spice.run(where, "rx", deck(vref))

    offset = offset_mv(where.folder / "sweep.txt", where.vdd / 2)
    t, (pad, out) = read_columns(where.folder / "edges.txt", 2)
    rise, fall = edge_delays(t, pad, out, vref, where.vdd / 2, SETTLE)
    current = spice.measures(log, ["amp_current"])["amp_current"]

    print(f"offset_mv = {offset:.3f}")
    print(f"delay_ps = {(rise + fall) / 2 * 1e12:.2f}")
    print(f"rise_delay_ps = {rise * 1e12:.2f}")
    print(f"fall_delay_ps = {fall * 1e12:.2f}")
    # positive when the high bits at tap E come out wider than at the pad
    print(f"duty_error_ui = {(fall - rise) / UI:.4f}")
    print(f"power_uw = {-current * where.vdd * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"rx: {error}", file=sys.stderr)
        sys.exit(1)
