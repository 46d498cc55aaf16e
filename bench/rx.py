#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import lane, spice  # noqa: E402
from model import codes, link  # noqa: E402

UI = link.UI
VREF_FRACTION = 0.68
SWING = 0.3
EDGE = 80e-12
PAD_OHM = 40
CK_OHM = 200
CK_EDGE = 50e-12
TRIM = 1
NOMINAL_DELAY = 340e-12
START = 1e-9
SWEEP_SPAN = 0.06
# near the trip every sweep point needs gmin stepping in the kit's compatibility mode, some 30 ms a point at ss
SWEEP_STEP = 1e-3
CLOCK_BITS = 16
PRBS_BITS = link.PERIOD
LONGEST = 2 * UI
OVERDRIVES = [0.05, 0.1, 0.2, 0.3, 0.4]
RUN = 2
STEP = "2p"
# a 10 ps largest step moved the duty error by under 0.0001 UI against a 1 ps one, at a ninth of the cpu
LARGEST_STEP = "10p"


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
    """Input offset in mV from a DC sweep file holding v(out) and the receiver's own vref against the swept inp."""
    sweep, (out, vref) = read_columns(path, 2)
    return 1e3 * (trip_point(sweep, out, level) - float(np.mean(vref)))


def crossings(time, voltage, level):
    try:
        return link.crossings(time, voltage, level)
    except link.MeasureError as error:
        raise spice.SimulationError(str(error)) from None


def edge_delays(time, pad, out, pad_level, out_level, start, stop, longest=LONGEST):
    """Times, senses (+1 rising) and delays of the pad's crossings between start and stop.

    Each pad crossing is matched in order with the output crossings that follow the first one, so the
    output must repeat the pad's crossings one for one, in the same sense, each within `longest`.
    The pad must stay quiet for `longest` after the last crossing of the window.
    """
    pad_times, pad_senses = crossings(time, pad, pad_level)
    out_times, out_senses = crossings(time, out, out_level)
    inside = (pad_times >= start) & (pad_times <= stop)
    if not inside.any():
        raise spice.SimulationError(f"no pad crossing between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    times, senses = pad_times[inside], pad_senses[inside]
    end = times[-1] + longest
    if np.any((pad_times > times[-1]) & (pad_times < end)) or time[-1] < end:
        raise spice.SimulationError(f"the pad is not quiet for {longest * 1e12:.0f} ps after the last edge measured")
    chosen = (out_times > times[0]) & (out_times <= end)
    found, found_senses = out_times[chosen], out_senses[chosen]
    if len(found) != len(times):
        raise spice.SimulationError(f"{len(times)} pad crossings but {len(found)} output crossings")
    if np.any(found_senses != senses):
        raise spice.SimulationError("an output crossing runs the opposite way to its pad crossing")
    delays = found - times
    if np.any(delays <= 0) or np.any(delays > longest):
        raise spice.SimulationError(f"a delay lies outside 0 to {longest * 1e12:.0f} ps")
    return times, senses, delays


def rise_fall(senses, delays):
    """Rising and falling delays apart; both must be present."""
    senses = np.asarray(senses)
    delays = np.asarray(delays, dtype=float)
    rising, falling = delays[senses > 0], delays[senses < 0]
    if len(rising) == 0 or len(falling) == 0:
        raise spice.SimulationError("the window needs at least one rising and one falling edge")
    return rising, falling


def duty_error_ui(senses, delays):
    """Mean falling delay less mean rising delay, in UI; positive when high bits come out wider."""
    rising, falling = rise_fall(senses, delays)
    return float(falling.mean() - rising.mean()) / UI


def worse(first, second):
    """The value of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def pad_pwl(levels, start=START):
    """PWL of one level a bit, each change a ramp of EDGE centred on its bit boundary."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + index * UI
            points += [(edge - EDGE / 2, levels[index - 1]), (edge + EDGE / 2, levels[index])]
    return " ".join(f"{time:.5e} {value:.5g}" for time, value in points)


def load(where):
    """Tap E as in the slice: the delay line, with its dummy slicer and its resistor ahead of cell A, and
    the early slicer of the pair, whose late input sees the line's real tap L."""
    # ck rises 0.75 UI after the nominal tap e crossing, where a locked lane samples the middle of tap c
    ck_delay = START + NOMINAL_DELAY + 0.75 * UI - CK_EDGE / 2
    codes = {"t0a": TRIM & 1, "t1a": TRIM >> 1, "t0b": TRIM & 1, "t1b": TRIM >> 1}
    static = "\n".join(f"v{node} {node}_set 0 {where.vdd * bit}\nr{node} {node}_set {node} 1k" for node, bit in codes.items())
    return f"""
* tap e load
{spice.include("cells/delay_line.spice")}
xline tap_e tap_c tap_l t0a t1a t0b t1b vdd 0 delay_line
xedge tap_e tap_l vmid ck early late vdd 0 slicer_pair
{static}

* sampling clock
vck ck_source 0 pulse(0 {where.vdd} {ck_delay:.5e} {CK_EDGE} {CK_EDGE} {UI - CK_EDGE:.5e} {2 * UI:.5e})
rck ck_source ck {CK_OHM}
cw_ck ck 0 20f
"""


def deck(where, vref, code, pad_levels, stop, control, strobe=None):
    vdd = where.vdd
    if strobe is None:
        strobe = f"vdqst dqst_source 0 {vref + SWING / 2}\nvdqsc dqsc_source 0 {vref - SWING / 2}"
    bits = {f"v{bit}": value for bit, value in enumerate(lane.bits_of(code, 6))}
    return f"""
* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {where.vddq}
vamp vamp 0 {vdd}

* references at the trained vref code
xbias vmid vhalfq nbias vdd vddq 0 bias
xvref vref v0 v1 v2 v3 v4 v5 vddq 0 vref_dac
{lane.static_sources(bits, vdd)}

* dq receiver under test, the pad as a 40 ohm source
vpad pad_source 0 pwl({pad_levels})
rpad pad_source pad {PAD_OHM}
xfilter vref nbias vref_rx nbias_rx 0 rx_filter
xdq pad vref_rx 0 tap_e nbias_rx vamp 0 rx_amp
{load(where)}

* strobe receiver on the same bias, with no vref on its filter
{strobe}
rdqst dqst_source dqst {PAD_OHM}
rdqsc dqsc_source dqsc {PAD_OHM}
xfilter_s 0 nbias spare_s nbias_rx_s 0 rx_filter
xdqs dqst dqsc dqsc dqs nbias_rx_s vdd 0 rx_amp
cdll_ref dqs 0 20f  $ dll reference input, as in the lane

.control
{control}
.endc
"""


def sweep_control(vref):
    return f"""dc vpad {vref - SWEEP_SPAN:.5f} {vref + SWEEP_SPAN:.5f} {SWEEP_STEP}
wrdata rx_sweep.txt v(tap_e) v(vref_rx)"""


def bench_deck(where, vref, code):
    """Offset sweep, then a clock pattern and one PRBS7 period on DQ while DQS toggles."""
    clock = [index % 2 for index in range(CLOCK_BITS)]
    bits = [0, 0] + clock + [0, 0] + list(link.prbs7(PRBS_BITS)) + [1, 1, 1, 1]
    levels = [vref + SWING * (bit - 0.5) for bit in bits]
    stop = START + len(bits) * UI
    toggle = [index % 2 for index in range(len(bits) - 4)]
    toggle += [toggle[-1]] * 4
    strobe = (f"vdqst dqst_source 0 pwl({pad_pwl([vref + SWING * (bit - 0.5) for bit in toggle])})\n"
              f"vdqsc dqsc_source 0 pwl({pad_pwl([vref - SWING * (bit - 0.5) for bit in toggle])})")
    prbs_start = START + (4 + CLOCK_BITS) * UI
    control = f"""{sweep_control(vref)}
tran {STEP} {stop:.5e} 0 {LARGEST_STEP}
wrdata rx_edges.txt v(pad) v(tap_e) v(dqst) v(dqsc) v(dqs) v(vref_rx)
meas tran amp_current avg i(vamp) from={prbs_start:.5e} to={stop - 4 * UI:.5e}"""
    return deck(where, vref, code, pad_pwl(levels), stop, control, strobe), prbs_start, stop


def model_deck(where, vref, code):
    """Offset sweep, then at each overdrive in turn RUN bits low, high and low again.

    Moving from one overdrive's low level to the next one's crosses no Vref, so every edge measured
    starts and ends at the levels of its own overdrive.
    """
    levels = []
    for overdrive in OVERDRIVES:
        levels += [vref - overdrive] * RUN + [vref + overdrive] * RUN + [vref - overdrive] * RUN
    levels += [vref - OVERDRIVES[-1]] * RUN
    stop = START + len(levels) * UI
    control = f"""{sweep_control(vref)}
tran {STEP} {stop:.5e} 0 {LARGEST_STEP}
wrdata rx_steps.txt v(pad) v(tap_e)"""
    return deck(where, vref, code, pad_pwl(levels), stop, control)


def overdrive_delays(times, senses, delays, count=len(OVERDRIVES), start=START, run=RUN):
    """Rising and falling delay at each overdrive of model_deck; each segment must hold exactly one of each."""
    times, senses, delays = (np.asarray(values, dtype=float) for values in (times, senses, delays))
    rises, falls = [], []
    for index in range(count):
        first = start + 3 * run * index * UI
        inside = (times > first + UI / 2) & (times < first + 3 * run * UI - UI / 2)
        rising, falling = rise_fall(senses[inside], delays[inside])
        if len(rising) != 1 or len(falling) != 1:
            raise spice.SimulationError(f"overdrive {index} has {len(rising)} rising and {len(falling)} falling edges, expected one each")
        rises.append(float(rising[0]))
        falls.append(float(falling[0]))
    return rises, falls


def vref_level(where):
    """Centre of the bench's pad swing."""
    return VREF_FRACTION * where.vddq


def trained_code(where, levels=None):
    """The Vref code that the model chooses for an eye centred at vref_level, from the corner's own dac table."""
    table = lane.vref_table(where) if levels is None else levels
    try:
        return codes.vref_code(table, vref_level(where))
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None


def model_inputs(where, levels=None):
    """rx_amp offset and delays against overdrive at this corner, loaded as in the slice, from one ngspice run."""
    vref = vref_level(where)
    where.folder.mkdir(parents=True, exist_ok=True)
    for name in ("rx_sweep.txt", "rx_steps.txt"):
        (where.folder / name).unlink(missing_ok=True)
    spice.run(where, "rx_model", model_deck(where, vref, trained_code(where, levels)))
    offset = offset_mv(where.folder / "rx_sweep.txt", where.vdd / 2) * 1e-3
    time, (pad, out) = read_columns(where.folder / "rx_steps.txt", 2)
    times, senses, delays = edge_delays(time, pad, out, vref, where.vdd / 2, START, time[-1] - LONGEST)
    rises, falls = overdrive_delays(times, senses, delays)
    return {"rx_offset_v": offset, "rx_overdrive_v": list(OVERDRIVES), "rx_delay_rise_s": rises, "rx_delay_fall_s": falls}


def main():
    where = spice.corner()
    vref = vref_level(where)
    where.folder.mkdir(parents=True, exist_ok=True)
    for name in ("rx_sweep.txt", "rx_edges.txt"):
        (where.folder / name).unlink(missing_ok=True)
    code = trained_code(where)
    text, prbs_start, stop = bench_deck(where, vref, code)
    log = spice.run(where, "rx", text)

    offset = offset_mv(where.folder / "rx_sweep.txt", where.vdd / 2)
    time, (pad, out, dqst, dqsc, dqs, vref_rx) = read_columns(where.folder / "rx_edges.txt", 6)
    level = where.vdd / 2
    clock = edge_delays(time, pad, out, vref, level, START + 3.5 * UI, prbs_start - 1.5 * UI)
    prbs = edge_delays(time, pad, out, vref, level, prbs_start, stop - 4 * UI)
    strobe = edge_delays(time, dqst - dqsc, dqs, 0.0, level, START + 3.5 * UI, stop - 4 * UI)
    current = spice.measures(log, ["amp_current"])["amp_current"]

    clock_rise, clock_fall = rise_fall(clock[1], clock[2])
    prbs_rise, prbs_fall = rise_fall(prbs[1], prbs[2])
    clock_duty = duty_error_ui(clock[1], clock[2])
    prbs_duty = duty_error_ui(prbs[1], prbs[2])
    print(f"vref_code = {code}")
    print(f"offset_mv = {offset:.3f}")
    during = (time >= prbs_start) & (time <= stop - 4 * UI)
    print(f"vref_error_mv = {(float(np.mean(vref_rx[during])) - vref) * 1e3:.2f}")
    print(f"vref_ripple_mv = {float(np.ptp(vref_rx[during])) * 1e3:.2f}")
    print(f"rise_delay_ps = {clock_rise.mean() * 1e12:.2f}")
    print(f"fall_delay_ps = {clock_fall.mean() * 1e12:.2f}")
    print(f"delay_ps = {(clock_rise.mean() + clock_fall.mean()) / 2 * 1e12:.2f}")
    print(f"duty_error_clock_ui = {clock_duty:.4f}")
    print(f"duty_error_prbs_ui = {prbs_duty:.4f}")
    print(f"duty_error_ui = {worse(clock_duty, prbs_duty):.4f}")
    print(f"prbs_rise_spread_ps = {np.ptp(prbs_rise) * 1e12:.2f}")
    print(f"prbs_fall_spread_ps = {np.ptp(prbs_fall) * 1e12:.2f}")
    print(f"strobe_duty_error_ui = {duty_error_ui(strobe[1], strobe[2]):.4f}")
    print(f"power_uw = {-current * where.vdd * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except spice.SimulationError as error:
        print(f"rx: {error}", file=sys.stderr)
        sys.exit(1)
