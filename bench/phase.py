#!/usr/bin/env python3
"""Phase selector bench and the clock edge measurements that it uses."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import spice  # noqa: E402

PERIOD = 1.25e-9
UI = PERIOD / 2
STEP = PERIOD / 16
EDGE = 50e-12
TDLL = 0.2e-9
ROTATION = 5

# A select arriving this close to a ck rising edge may or may not be taken at it. The synchroniser's
# threshold lay between 33 and 185 ps before the edge over tt, ss and ff.
UNSURE_BEFORE = 260e-12
UNSURE_AFTER = 40e-12
TAIL = 2.5e-9

# The lane compares after 16 ck periods of settling bits, and div4 and the deserialisers need two rclk
# cycles of those before their first whole word, so the selector has at most four periods to start.
STARTUP_LIMIT = 4
SETTLED = 3
SWEEP_SETTLE = STARTUP_LIMIT + SETTLED
SETTLE = TDLL + (STARTUP_LIMIT + SETTLED) * PERIOD
RELEASE = 1e-9

# start-up runs as the lane starts, with rst released before the taps run
STARTUP_TDLL = 3e-9
STARTUP_RELEASE = 1.5e-9

# latch states of the start-up search: (retime enables on, retime groups on, master code, slave code)
STATES = {
    "swapped": ((0,), (3,), 8, 8),
    "two_taps": ((0, 2), (0, 2), 5, 10),
    "no_tap": ((), (), 15, 8),
    "every_tap": ((0, 1, 2, 3), (0, 1, 2, 3), 8, 15),
    "balanced": (None, None, None, None),
}


class MeasureError(ValueError):
    pass


def read_waveforms(path, names):
    """Time and one array per name from an ngspice wrdata file that holds a time column before each vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if data.shape[1] != 2 * len(names) or len(data) < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {len(data)} rows, expected {2 * len(names)} columns")
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path} does not share one increasing time axis")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated linearly."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, values, level, start=None):
    """Widths of every complete high and low pulse after start, as two arrays."""
    up = crossings(time, values, level, True)
    down = crossings(time, values, level, False)
    if start is not None:
        up, down = up[up >= start], down[down >= start]
    high = [down[down > t][0] - t for t in up if np.any(down > t)]
    low = [up[up > t][0] - t for t in down if np.any(up > t)]
    if not high and not low:
        raise MeasureError(f"no complete pulse ({len(up)} rising and {len(down)} falling edges)")
    return np.array(high), np.array(low)


def runts(time, values, low, middle, high, start=None):
    """Widths of bumps that cross low but turn back before middle, and of dips that cross high but not middle.

    Each is measured at the level that it does cross, since it has no width at middle.
    """
    widths = []
    for level, rising in ((low, True), (high, False)):
        enter = crossings(time, values, level, rising)
        leave = crossings(time, values, level, not rising)
        edges = np.concatenate([crossings(time, values, middle, True), crossings(time, values, middle, False)])
        for t in enter[enter >= start] if start is not None else enter:
            after = leave[leave > t]
            if len(after) and not np.any((edges > t) & (edges < after[0])):
                widths.append(after[0] - t)
    return np.array(widths)


def applied_codes(edges, arrivals, first=0):
    """The select code in force at each ck rising edge, from the bench's own schedule; -1 where it can't tell.

    The synchroniser takes the select at one ck rising edge and the retime latches switch the tap at
    the falling edge after it, so an edge carries the code that had arrived by the edge before it. An
    arrival from UNSURE_BEFORE before to UNSURE_AFTER after that edge may or may not have been taken,
    and an edge that does not follow the one before it by about a period carries no known code either.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.array([time + EDGE / 2 for time, _ in arrivals])
    codes = [first] + [code for _, code in arrivals]
    if len(times) > 1 and np.any(np.diff(times) <= 0):
        raise MeasureError("select arrivals are not in time order")
    result = np.full(len(edges), -1)
    for index, edge in enumerate(edges):
        previous = edges[index - 1] if index else edge - PERIOD
        if abs(edge - previous - PERIOD) > 2 * STEP:
            continue
        if np.any((times > previous - UNSURE_BEFORE) & (times < previous + UNSURE_AFTER)):
            continue
        result[index] = codes[np.searchsorted(times, previous)]
    return result


def positions(edges, codes, origin):
    """Each code's ck edge against origin plus code steps, as the median over its edges, in seconds.

    origin is a ck rising edge at code 0. Deviations are taken modulo a period, so that code 15 and
    code 0 of the next period line up, and never snapped to the nearest code: an edge that lands one
    step off its code reads one step.
    """
    edges = np.asarray(edges, dtype=float)
    codes = np.asarray(codes)
    if edges.shape != codes.shape:
        raise MeasureError(f"{len(edges)} edges but {len(codes)} codes")
    if np.any((codes < -1) | (codes > 15)):
        raise MeasureError(f"codes {sorted(set(codes[(codes < -1) | (codes > 15)].tolist()))} are not select codes")
    missing = sorted(set(range(16)) - set(codes.tolist()))
    if missing:
        raise MeasureError(f"no edge found for codes {missing}")
    deviation = np.mod(edges - origin - codes * STEP + PERIOD / 2, PERIOD) - PERIOD / 2
    return np.array([np.median(deviation[codes == code]) for code in range(16)])


def linearity(edges, codes, origin):
    """INL and DNL in UI over the sixteen codes, and each code's INL in UI, with code 0 at origin."""
    position = positions(edges, codes, origin)
    dnl = np.diff(np.append(position, position[0]))
    return np.max(np.abs(position)) / UI, np.max(np.abs(dnl)) / UI, position / UI


def skews(ck_edges, codes, ckb_edges):
    """Skew of ckb beyond half a period after each ck rising edge, as the median per code in seconds.

    Edges of code -1 are left out.
    """
    ck_edges = np.asarray(ck_edges, dtype=float)
    ckb_edges = np.asarray(ckb_edges, dtype=float)
    codes = np.asarray(codes)
    if ck_edges.shape != codes.shape:
        raise MeasureError(f"{len(ck_edges)} ck edges but {len(codes)} codes")
    found = sorted(set(codes[codes >= 0].tolist()))
    if not found:
        raise MeasureError("no ck edge carries a known code")
    result = {}
    for code in found:
        values = []
        for edge in ck_edges[codes == code]:
            later = ckb_edges[(ckb_edges > edge + UI - 2 * STEP) & (ckb_edges < edge + UI + 2 * STEP)]
            if len(later):
                values.append(later[0] - edge - UI)
        if not values:
            raise MeasureError(f"no ckb edge follows a ck edge of code {code} by half a period")
        result[code] = float(np.median(values))
    return result


def settled_edges(ck, ckb, origin):
    """The ck rising edges from the first one after which every ck edge is in order, as an array.

    An edge is in order when it follows the tap that rose at origin, or a whole number of periods after it,
    by less than half a period, the next ck edge comes a period later, and exactly one ckb edge lies
    between them, half a period after it. The last edge has no next one and is not judged.
    """
    ck = np.asarray(ck, dtype=float)
    ckb = np.asarray(ckb, dtype=float)
    if len(ck) < 2:
        raise MeasureError(f"{len(ck)} ck edges, too few to judge")
    good = []
    for edge, following in zip(ck[:-1], ck[1:]):
        between = ckb[(ckb > edge) & (ckb < following)]
        good.append(bool(edge >= origin and (edge - origin) % PERIOD < UI
                         and abs(following - edge - PERIOD) < STEP / 4
                         and len(between) == 1 and abs(between[0] - edge - UI) < 2 * STEP))
    bad = [index for index, ok in enumerate(good) if not ok]
    first = bad[-1] + 1 if bad else 0
    if first == len(good):
        raise MeasureError(f"ck and ckb are not in order at the last judged edge, {ck[-2] * 1e9:.3f} ns")
    return ck[first:-1]


def startup_periods(ck, ckb, origin, count=SETTLED):
    """Whole ck periods from origin, the selected tap's first rising edge, to the first of at least count
    ck edges in order up to the end of the waves."""
    settled = settled_edges(ck, ckb, origin)
    if len(settled) < count:
        raise MeasureError(f"only {len(settled)} ck edges in order at the end, {count} needed")
    return int(np.floor((settled[0] - origin) / PERIOD))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if not len(values):
        raise MeasureError("nothing to choose from")
    return float(values[np.argmax(np.abs(values))])


def clock_input(netlist, cell, pin):
    """A subcircuit of the devices in cell whose gate is pin, which is the load that pin puts on its driver."""
    cards = []
    for line in netlist.splitlines():
        line = re.split(r"\s[$;]", line)[0].strip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)
    body, inside = [], False
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            if pin not in words[2:] or not {"vdd", "vss"} <= set(words[2:]):
                raise MeasureError(f"{cell} has no port {pin}, vdd or vss")
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and re.search(r"sky130_fd_pr__[np]fet", card) and len(words) > 2 and words[2] == pin:
            body.append(card)
    if not body:
        raise MeasureError(f"no device of {cell} has its gate on {pin}")
    return "\n".join([f".subckt {cell}_{pin}_input {pin} vdd vss", *body, f".ends {cell}_{pin}_input"])


def schedule():
    """Select arrivals (time, code): up through every code to 0, then down through every code to 0.

    The arrival moves five steps later against the selected tap at each step, so it takes all sixteen
    positions in a ck period in each direction. Each code is held until at least one ck edge has
    surely taken it, whatever the synchroniser did with an arrival in its unsure window.
    """
    sequence = list(range(1, 16)) + [0] + list(range(15, -1, -1))
    arrivals, code, last = [], 0, SETTLE - PERIOD
    for index, new in enumerate(sequence):
        time = TDLL + code * STEP + (ROTATION * index % 16) * STEP
        longest = PERIOD + (STEP if (new - code) % 16 == 1 else 0)
        while time < last + longest + UNSURE_BEFORE + UNSURE_AFTER:
            time += PERIOD
        arrivals.append((time, new))
        code, last = new, time
    return arrivals


def select_sources(arrivals, vdd):
    """PWL sources behind 1 kohm for s0..s3, carrying the Gray code of each arrival."""
    lines = []
    for bit in range(4):
        level = 0
        points = ["0 0", f"{SETTLE:.5e} 0"]
        for time, code in arrivals:
            new = (gray(code) >> bit) & 1
            if new != level:
                points += [f"{time:.5e} {level * vdd:g}", f"{time + EDGE:.5e} {new * vdd:g}"]
                level = new
        lines.append(f"vsel{bit} sel{bit} 0 pwl({' '.join(points)})")
        lines.append(f"rsel{bit} sel{bit} s{bit} 1k")
    return "\n".join(lines)


def initial_state(state, vdd):
    """.ic lines that hold phase_mux's retime latches and synchroniser stages in state at the operating point.

    A state names the enables and groups whose latches are set and the codes held by the synchroniser's
    master and slave stages; None for all four leaves every node at half the supply.
    """
    enables, groups, master, slave = state
    nodes = {}
    for kind, chosen in (("en", enables), ("gs", groups)):
        for k in range(4):
            on = None if chosen is None else k in chosen
            nodes[f"{kind}{k}_r"] = vdd / 2 if on is None else 0 if on else vdd
            nodes[f"{kind}{k}_rb"] = vdd / 2 if on is None else vdd if on else 0
    for bit in range(4):
        for stage, code in (("m", master), ("s", slave)):
            level = None if code is None else (gray(code) >> bit) & 1
            true = vdd / 2 if level is None else level * vdd
            false = vdd / 2 if level is None else vdd - true
            if stage == "m":
                nodes[f"s{bit}_m"], nodes[f"s{bit}_mb"] = false, true
            else:
                nodes[f"s{bit}_s"], nodes[f"s{bit}_sb"] = true, false
    return "\n".join(f".ic v(xmux.{node})={level:g}" for node, level in nodes.items())


def gray(code):
    return code ^ (code >> 1)


def deck(where, arrivals, stop, tdll=TDLL, release=RELEASE, state=""):
    deser4 = clock_input(pathlib.Path(where.netlist).read_text(), "deser4", "ck")
    taps = " ".join(f"p{k}" for k in range(16))
    wires = "\n".join(f"cw_p{k} p{k} 0 15f" for k in range(16))
    return f"""{spice.include("bench/dll_taps.spice")}
{deser4}

vdd vdd 0 {{vdd}}
vmux vdd_mux 0 {{vdd}}
vdll vdd_dll 0 {{vdd}}
xtaps {taps} vdd_dll 0 dll_taps tdll={tdll:.6e} vhigh={{vdd}}

* wire load on the tap lines
{wires}

* select from rclk logic
{select_sources(arrivals, where.vdd)}

xmux {taps} s0 s1 s2 s3 rst ck ckb vdd_mux 0 phase_mux

* slicer inputs and reset
vdat dat_src 0 {{vdd / 2 + 0.1}}
rdat dat_src dat 1k
vref ref_src 0 {{vdd / 2}}
rref ref_src ref 1k
vrst rst_src 0 pwl(0 {{vdd}} {release:.5e} {{vdd}} {release + EDGE:.5e} 0)
rrst rst_src rst 1k

* lane loads on ck and ckb
* deser4 enters as its clock input devices only, since four whole instances double the run time
xedge dat dat ref ck early late vdd 0 slicer_pair
xeven dat ref ck even even_b even_sn even_sp vdd 0 slicer
xodd dat ref ckb odd odd_b odd_sn odd_sp vdd 0 slicer
xdiv ck rst rclk vdd 0 div4
xdes_even ck vdd 0 deser4_ck_input
xdes_odd ckb vdd 0 deser4_ck_input
xdes_early ck vdd 0 deser4_ck_input
xdes_late ck vdd 0 deser4_ck_input
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_rclk rclk 0 20f
{state}

.control
option klu
tran 20p {stop:.5e}
meas tran mux_current avg i(vmux) from={SETTLE:.5e} to={stop:.5e}
wrdata phase.dat v(ck) v(ckb)
.endc
"""


def sweep(tdll):
    """Select arrivals for the model's edge table: code 0 for two periods, then each code for one edge.

    Each arrival lands half a period after the selected tap rises, far from the synchroniser's
    unsure window, so every code from 1 to 15 clocks exactly one ck and one ckb rising edge.
    """
    return [(tdll + (SWEEP_SETTLE + code - 1) * PERIOD + (code - 1) * STEP + UI, code) for code in range(1, 16)]


def settled_code_zero(ck, ckb, arrivals, tdll):
    """The ck edges at code 0 before the first step that are in order, at least SETTLED of them.

    The edge just after the first arrival still carries code 0, so it judges the one before it.
    """
    first = arrivals[0][0]
    settled = settled_edges(ck[ck < first + PERIOD], ckb[ckb < first + PERIOD], tdll + EDGE / 2)
    settled = settled[settled < first]
    if len(settled) < SETTLED:
        raise MeasureError(f"{len(settled)} settled ck edges at code 0 before the first step, {SETTLED} needed")
    return settled


def startup(where):
    """Worst start-up over STATES, in ck periods from the first tap edge, and each state's figure."""
    stop = STARTUP_TDLL + (STARTUP_LIMIT + SETTLED + 1) * PERIOD
    found = {}
    for name, state in STATES.items():
        body = deck(where, [], stop, STARTUP_TDLL, STARTUP_RELEASE, initial_state(state, where.vdd))
        spice.run(where, f"startup_{name}", body.replace("phase.dat", f"startup_{name}.dat"))
        time, wave = read_waveforms(where.folder / f"startup_{name}.dat", ["ck", "ckb"])
        level = where.vdd / 2
        found[name] = startup_periods(crossings(time, wave["ck"], level, True),
                                      crossings(time, wave["ckb"], level, True), STARTUP_TDLL + EDGE / 2)
    return max(found.values()), found


def model_inputs(where, tdll):
    """ck and ckb rising edges at the slicers for codes 0 to 15 against tdll, with INL, DNL and skew in UI.

    The taps are driven by dll_taps with this tdll, as in the lane, and ck and ckb carry the lane's
    loads.
    """
    arrivals = sweep(tdll)
    stop = arrivals[-1][0] + 3 * PERIOD
    spice.run(where, "phase_edges", deck(where, arrivals, stop, tdll))
    time, wave = read_waveforms(where.folder / "phase.dat", ["ck", "ckb"])
    level = where.vdd / 2
    return edge_table(crossings(time, wave["ck"], level, True), crossings(time, wave["ckb"], level, True),
                      arrivals, tdll)


def edge_table(ck, ckb, arrivals, tdll):
    """The model's ck and ckb tables from the edges of a sweep.

    Each edge is given as its code's steps plus its delay from tdll taken modulo a period, so the table
    rises with the code and an edge of a later period is one of these plus whole periods.
    """
    ck = np.asarray(ck, dtype=float)
    ckb = np.asarray(ckb, dtype=float)
    settled = settled_code_zero(ck, ckb, arrivals, tdll)
    origin = settled[-1]
    ck = ck[ck >= settled[0]]
    codes = applied_codes(ck, arrivals)
    position = positions(ck, codes, origin)
    skew = skews(ck, codes, ckb)
    missing = sorted(set(range(16)) - set(skew))
    if missing:
        raise MeasureError(f"no skew for codes {missing}")

    steps = np.arange(16) * STEP
    ck_s = steps + np.mod(origin + position - tdll, PERIOD)
    ckb_s = ck_s + UI + np.array([skew[code] for code in range(16)])
    inl, dnl, _ = linearity(ck, codes, origin)
    return {"ck_s": ck_s.tolist(), "ckb_s": ckb_s.tolist(), "inl_ui": inl, "dnl_ui": dnl,
            "skew_ui": abs(worst(skew.values())) / UI}


def main():
    where = spice.corner()
    arrivals = schedule()
    stop = arrivals[-1][0] + TAIL
    log = spice.run(where, "phase", deck(where, arrivals, stop))
    current = spice.measures(log, ["mux_current"])["mux_current"]
    time, wave = read_waveforms(where.folder / "phase.dat", ["ck", "ckb"])
    level = where.vdd / 2

    ck = crossings(time, wave["ck"], level, True)
    ckb = crossings(time, wave["ckb"], level, True)
    origin = settled_code_zero(ck, ckb, arrivals, TDLL)[-1]
    delay = (origin - TDLL - EDGE / 2) % PERIOD

    start = arrivals[0][0] - PERIOD
    edges = ck[ck > start]
    codes = applied_codes(edges, arrivals)
    inl, dnl, _ = linearity(edges, codes, origin)
    skew = worst(skews(edges, codes, ckb[ckb > start]).values())
    pulses = []
    for name in ("ck", "ckb"):
        pulses += [*np.concatenate(pulse_widths(time, wave[name], level, start))]
        pulses += [*runts(time, wave[name], 0.2 * where.vdd, level, 0.8 * where.vdd, start)]

    print(f"inl_ui = {inl:.4f}")
    print(f"dnl_ui = {dnl:.4f}")
    print(f"skew_ui = {abs(skew) / UI:.4f}")
    print(f"min_pulse_ps = {min(pulses) * 1e12:.1f}")
    print(f"mux_delay_ps = {delay * 1e12:.1f}")
    print(f"mux_power_uw = {-current * where.vdd * 1e6:.1f}")

    # mismatch samples are judged on INL and skew only, and the reset leaves the start-up no margin to lose
    if "MC_MM_SWITCH=1" in where.header.read_text():
        return
    periods, found = startup(where)
    for name, value in found.items():
        print(f"startup_periods_{name} = {value}")
    print(f"startup_periods = {periods}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RuntimeError) as error:
        print(f"phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
