"""ZQ comparator decision tables and the driver's resistance at the ZQ codes."""

import json
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import legs, spice  # noqa: E402

CODES = 128
BITS = 7
RZQ_OHM = 240.0
PERIOD = 15e-9
CODE_EDGE = 100e-12
CLOCK_RISE = 11e-9
CLOCK_HIGH = 3.8e-9
CLOCK_EDGE = 50e-12
CLOCK_SOURCE_OHM = 200
SAMPLE_LEAD = 50e-12
# inside the 3.8 ns that the clock stays high
VALID_WITHIN = 3e-9
# far beyond the slicer's mismatch offset, so that only a swapped or stuck comparator trips it
AGREE_MV = 50.0
NEIGHBOURS = 1
OVERRUN = 4
RESET_CODE = 64
ZQ_CAL = "cells/zq_cal.spice"
DRIVER = "cells/driver.spice"
ROW = re.compile(r"(?m)^ohm_(pd|odt)\s+(\S+)\s+(\S+)\s*$")


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def pwl(levels, high):
    """PWL of one step level (0 or 1) a period, each change a CODE_EDGE ramp at the start of its period."""
    points = [(0.0, levels[0] * high)]
    for step in range(1, len(levels)):
        if levels[step] != levels[step - 1]:
            start = step * PERIOD
            points += [(start, levels[step - 1] * high), (start + CODE_EDGE, levels[step] * high)]
    return " ".join(f"{time:.6e} {value:.4g}" for time, value in points)


def _sweep_deck(where, steps, rzq_ohm):
    """steps: (pd code, pu code, select) for each comparator cycle."""
    sources = []
    for name, column in (("pd", 0), ("pu", 1)):
        for bit in range(BITS):
            levels = [bits_of(step[column])[bit] for step in steps]
            sources.append(f"v{name}{bit} {name}{bit}_src 0 PWL({pwl(levels, where.vddq)})\n"
                           f"r{name}{bit} {name}{bit}_src {name}{bit} 1k")
    select = [step[2] for step in steps]
    stop = len(steps) * PERIOD + CLOCK_RISE
    codes = " ".join(f"pd{bit}" for bit in range(BITS)) + " " + " ".join(f"pu{bit}" for bit in range(BITS))
    return f"""
{spice.include(ZQ_CAL)}
xzq zq en {codes} sel clk decision valid vhalfq vddq vdd 0 zq_cal
xbias vmid vhalfq nbias vdd vddq 0 bias
rzq vddq zq {rzq_ohm}
vvdd vdd 0 {where.vdd}
vvddq vddq 0 {where.vddq}
ven en_src 0 {where.vddq}
ren en_src en 1k
vsel sel_src 0 PWL({pwl(select, where.vdd)})
rsel sel_src sel 1k
{chr(10).join(sources)}
vclk clk_src 0 PULSE(0 {where.vdd} {CLOCK_RISE} {CLOCK_EDGE} {CLOCK_EDGE} {CLOCK_HIGH - CLOCK_EDGE} {PERIOD})
rclk clk_src clk {CLOCK_SOURCE_OHM}

* next stages, a logic input each
xdecn decision_load decision 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecp decision_load decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvaln valid_load valid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvalp valid_load valid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.options method=gear reltol=1e-3 vntol=1e-6

.control
save v(decision) v(valid) v(xzq.inp) v(xzq.inn)
tran 10p {stop:.6e} 0 1n
wrdata zq_wave.txt v(decision) v(valid) v(xzq.inp) v(xzq.inn)
.endc
"""


def _sweep(where, name, steps, rzq_ohm):
    """Decision and input difference in mV at each step's clock edge, from one transient."""
    spice.run(where, name, _sweep_deck(where, steps, rzq_ohm))
    time, (decision, valid, inp, inn) = spice.wrdata(where.folder / "zq_wave.txt", 4)
    return read_decisions(time, decision, valid, inp - inn, len(steps), where.vdd)


def read_decisions(time, decision, valid, difference, count, vdd):
    """Decisions held just before each following clock edge, and the input difference just before each edge.

    A decision level between 10% and 90% of vdd, valid not low just before a clock edge (precharge) or not
    high before the clock falls again (resolved), a wave that ends early, or a decision that disagrees with an
    input difference larger than AGREE_MV fails.
    """
    if time[-1] < (count - 1) * PERIOD + CLOCK_RISE + PERIOD - SAMPLE_LEAD:
        raise spice.SimulationError(f"comparator wave ends at {time[-1] * 1e9:.2f} ns, short of {count} cycles")
    decisions, differences = [], []
    for step in range(count):
        edge = step * PERIOD + CLOCK_RISE
        held = edge + PERIOD - SAMPLE_LEAD
        level = np.interp(held, time, decision)
        precharged = np.interp(edge - SAMPLE_LEAD, time, valid)
        resolved = np.interp(edge + VALID_WITHIN, time, valid)
        before = 1e3 * np.interp(edge - SAMPLE_LEAD / 5, time, difference)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise spice.SimulationError(f"comparator cycle {step}: decision at {level:.3f} V is no logic level")
        if precharged > 0.1 * vdd:
            raise spice.SimulationError(f"comparator cycle {step}: valid at {precharged:.3f} V in precharge")
        if resolved < 0.9 * vdd:
            raise spice.SimulationError(f"comparator cycle {step}: valid at {resolved:.3f} V after the decision")
        bit = int(level > vdd / 2)
        if abs(before) > AGREE_MV and bit != int(before > 0):
            raise spice.SimulationError(f"comparator cycle {step}: decision {bit} against {before:+.2f} mV at its input")
        decisions.append(bit)
        differences.append(before)
    return decisions, differences


def pu_codes_around(pd_table):
    """The pd codes whose pu tables a search can need: the pd flip and its neighbours within the range."""
    code = flip(pd_table)
    if code is None:
        code = CODES - 1 if pd_table[0] == 1 else 0
    return [other for other in range(code - NEIGHBOURS, code + NEIGHBOURS + 1) if 0 <= other < CODES]


def decision_sweeps(where, pd_codes_for_pu=None, rzq_ohm=RZQ_OHM, pu_hold=CODES // 2):
    """Decision tables with the input differences in mV at each clock edge, from two transients."""
    pd_steps = [(code, pu_hold, 0) for code in range(CODES)]
    pd_table, pd_mv = _sweep(where, "zq_pd", pd_steps, rzq_ohm)
    if pd_codes_for_pu is None:
        pd_codes_for_pu = pu_codes_around(pd_table)
    tables = {"pd": pd_table, "pu": {}}
    differences = {"pd": pd_mv, "pu": {}}
    if pd_codes_for_pu:
        pu_steps = [(pd_code, code, 1) for pd_code in pd_codes_for_pu for code in range(CODES)]
        pu_all, pu_mv = _sweep(where, "zq_pu", pu_steps, rzq_ohm)
        for index, pd_code in enumerate(pd_codes_for_pu):
            part = slice(index * CODES, (index + 1) * CODES)
            tables["pu"][str(pd_code)] = pu_all[part]
            differences["pu"][str(pd_code)] = pu_mv[part]
    check_tables(tables)
    return tables, differences


def decision_tables(where, pd_codes_for_pu=None, rzq_ohm=RZQ_OHM):
    """{"pd": [128 decisions], "pu": {"<pd code>": [128 decisions]}} from the transistor zq_cal at the corner.

    Each decision is the real comparator clocked once per code in a transient, 1 when its node is above vhalfq.
    pd_codes_for_pu of None takes the pd flip and its neighbours.
    """
    return decision_sweeps(where, pd_codes_for_pu, rzq_ohm)[0]


def check_table(decisions):
    """Raise ValueError unless decisions is a list of 128 values that are each 0 or 1."""
    if not isinstance(decisions, list) or len(decisions) != CODES:
        size = len(decisions) if isinstance(decisions, list) else type(decisions).__name__
        raise ValueError(f"decision table has {size} entries, expected {CODES}")
    bad = [index for index, value in enumerate(decisions) if type(value) is not int or value not in (0, 1)]
    if bad:
        raise ValueError(f"decision table holds {decisions[bad[0]]!r} at code {bad[0]}, expected 0 or 1")


def check_tables(tables):
    """Raise ValueError unless tables has the pd table and pu tables keyed by pd codes in the range."""
    if not isinstance(tables, dict) or set(tables) != {"pd", "pu"} or not isinstance(tables["pu"], dict):
        raise ValueError("decision tables need exactly the keys pd and pu, pu mapping pd codes to tables")
    check_table(tables["pd"])
    for key, table in tables["pu"].items():
        if not key.isdigit() or int(key) >= CODES:
            raise ValueError(f"pu table key {key!r} is no pd code")
        check_table(table)


def read_tables(path):
    """Decision tables from a JSON file; a missing, garbled or short file fails."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"{path} does not exist")
    try:
        tables = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    check_tables(tables)
    return tables


def flips(decisions):
    """Every code whose decision differs from the code below it."""
    check_table(decisions)
    return [code for code in range(1, CODES) if decisions[code] != decisions[code - 1]]


def flip(decisions):
    """The first code whose decision differs from code 0's, or None when the table never flips.

    This is where a search from either end stops: for pd the weakest code that pulls the pad below vhalfq,
    for pu the weakest code that holds the inner node above it.
    """
    found = flips(decisions)
    return found[0] if found else None


def search_path(decisions, hit, start=RESET_CODE):
    """The codes that a one-step search from start visits, as the ZQ logic steps, and the code it ends on.

    hit is the decision that means the leg is strong enough (0 for pd, 1 for pu). The search moves up until a
    hit or down until a miss, and ends on the weakest code that hits; an end of the range ends it there.
    """
    check_table(decisions)
    path = [start]
    if decisions[start] == hit:
        while decisions[path[-1]] == hit and path[-1] > 0:
            path.append(path[-1] - 1)
        final = path[-1] + 1 if decisions[path[-1]] != hit else path[-1]
    else:
        while decisions[path[-1]] != hit and path[-1] < CODES - 1:
            path.append(path[-1] + 1)
        final = path[-1]
    return path, final


def search_end(codes, decisions, hit):
    """The code that a search ends on from the decisions it met along codes, its path from the reset code, and
    how many of those codes it visits; (None, len(codes)) when the decisions lead it off the path."""
    if not codes or len(codes) != len(decisions):
        raise ValueError(f"{len(codes)} codes against {len(decisions)} decisions")
    down = decisions[0] == hit
    for index, (code, decision) in enumerate(zip(codes, decisions)):
        if index and code != codes[index - 1] + (-1 if down else 1):
            return None, index
        if down and decision != hit:
            return code + 1, index + 1
        if decision == hit and (not down or code == 0):
            return code, index + 1
        if not down and code == CODES - 1:
            return code, index + 1
    return None, len(codes)


def overrun(path, down):
    """The path carried OVERRUN codes further in its direction, inside the range, for a search that goes on."""
    step = -1 if down else 1
    more = [path[-1] + step * count for count in range(1, OVERRUN + 1)]
    return path + [code for code in more if 0 <= code < CODES]


def replay(where, tables, rzq_ohm=RZQ_OHM):
    """Run the comparator along the search paths that the tables predict, carried a few codes further, pd from
    the reset code and then pu at the code that the pd search really ended on. Returns the two end codes that
    the comparator's own decisions give and the steps (pd code, pu code, select) whose decision differs from
    the tables."""
    pd_path = overrun(search_path(tables["pd"], 0)[0], tables["pd"][RESET_CODE] == 0)
    pd_seen, _ = _sweep(where, "zq_search_pd", [(code, RESET_CODE, 0) for code in pd_path], rzq_ohm)
    pd_code, used = search_end(pd_path, pd_seen, 0)
    if pd_code is None:
        raise ValueError(f"the comparator leaves the pd search path {pd_path[0]}..{pd_path[-1]}")
    differ = [(code, RESET_CODE, 0) for code, seen in zip(pd_path[:used], pd_seen) if seen != tables["pd"][code]]

    if str(pd_code) not in tables["pu"]:
        raise ValueError(f"no pu table at pd code {pd_code}")
    pu_table = tables["pu"][str(pd_code)]
    pu_path = overrun(search_path(pu_table, 1)[0], pu_table[RESET_CODE] == 1)
    pu_seen, _ = _sweep(where, "zq_search_pu", [(pd_code, code, 1) for code in pu_path], rzq_ohm)
    pu_code, used = search_end(pu_path, pu_seen, 1)
    if pu_code is None:
        raise ValueError(f"the comparator leaves the pu search path {pu_path[0]}..{pu_path[-1]} at pd code {pd_code}")
    differ += [(pd_code, code, 1) for code, seen in zip(pu_path[:used], pu_seen) if seen != pu_table[code]]
    return pd_code, pu_code, differ


def _ohm_deck(where, pd_codes, pu_codes):
    bits = " ".join(f"pd{bit}" for bit in range(BITS)) + " " + " ".join(f"pu{bit}" for bit in range(BITS))
    statics = [f"v{name} {name}_src 0 0\nr{name} {name}_src {name} 1k"
               for name in ["pd_on", "pu_on", "odt_on"] + bits.split()]
    cases = []
    for leg, codes, mode, ohm in (
            ("pd", pd_codes, {"pd_on": 1, "pu_on": 0, "odt_on": 0}, "v(pad) / (-i(vpad))"),
            ("odt", pu_codes, {"pd_on": 0, "pu_on": 0, "odt_on": 1}, "(v(vddq) - v(pad)) / i(vpad)")):
        for code in codes:
            lines = [f"alter v{name} dc = {level * where.vddq}" for name, level in mode.items()]
            lines += [f"alter v{leg if leg == 'pd' else 'pu'}{bit} dc = {value * where.vddq}"
                      for bit, value in enumerate(bits_of(code))]
            lines += ["op", f"let ohm = {ohm}", f'echo "ohm_{leg} {code} $&ohm"']
            cases.append("\n".join(lines))
    return f"""
{spice.include(DRIVER)}
xdrv pad pd_on pu_on odt_on {bits} vddq 0 driver
vvddq vddq 0 {where.vddq}
vpad pad 0 {where.vddq / 2}
{chr(10).join(statics)}
.control
{chr(10).join(cases)}
.endc
"""


def parse_ohms(text):
    """{"pd": {code: ohm}, "odt": {code: ohm}} from the 'ohm_pd CODE OHM' and 'ohm_odt CODE OHM' rows of a log."""
    found = {"pd": {}, "odt": {}}
    for leg, code, ohm in ROW.findall(text):
        try:
            code, ohm = int(float(code)), float(ohm)
        except ValueError:
            raise ValueError(f"driver row 'ohm_{leg} {code} {ohm}' is not a code and a resistance") from None
        if not (np.isfinite(ohm) and ohm > 0):
            raise ValueError(f"driver {leg} resistance {ohm} at code {code} is not positive")
        found[leg][code] = ohm
    return found


def neighbours(code):
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [other for other in (code - 1, code, code + 1) if 0 <= other < CODES]


def lsb_pct(table, code):
    """The larger resistance step from code to a neighbour, in percent of the resistance at code."""
    steps = [abs(table[code] - table[other]) for other in (code - 1, code + 1) if other in table]
    if code not in table or not steps:
        raise ValueError(f"code {code} and a neighbour are not both in the table")
    return 100 * max(steps) / table[code]


def summarise(ohms, pd_code, pu_code):
    """Driver figures at the ZQ codes from the parsed rows."""
    for leg, code in (("pd", pd_code), ("odt", pu_code)):
        missing = [other for other in neighbours(code) if other not in ohms[leg]]
        if missing:
            raise ValueError(f"driver {leg} resistance missing at codes {missing}")
    return {
        "ron_pd_ohm": ohms["pd"][pd_code],
        "odt_ohm": ohms["odt"][pu_code],
        "pd_lsb_pct": lsb_pct(ohms["pd"], pd_code),
        "pu_lsb_pct": lsb_pct(ohms["odt"], pu_code),
        "pd_at_end": int(pd_code in (0, CODES - 1)),
        "pu_at_end": int(pu_code in (0, CODES - 1)),
    }


def driver_ohms(where, pd_code, pu_code):
    """ron_pd_ohm (six pull-down legs) and odt_ohm (four pull-up legs) of the driver at 0.5 VDDQ, the LSB in %
    of each at its code, and whether each code sits at an end of the range."""
    log = spice.run(where, "zq_driver", _ohm_deck(where, neighbours(pd_code), neighbours(pu_code)))
    return summarise(parse_ohms(log), pd_code, pu_code)


def pad_capacitance(where, pd_code, pu_code, hertz=800e6):
    """The driver's pad capacitance in F with ODT on at pu_code, from an AC run at 0.5 VDDQ."""
    bits = " ".join(f"pd{bit}" for bit in range(BITS)) + " " + " ".join(f"pu{bit}" for bit in range(BITS))
    levels = {"pd_on": 0, "pu_on": 0, "odt_on": 1}
    levels |= {f"pd{bit}": value for bit, value in enumerate(bits_of(pd_code))}
    levels |= {f"pu{bit}": value for bit, value in enumerate(bits_of(pu_code))}
    statics = "\n".join(f"v{name} {name}_src 0 {level * where.vddq}\nr{name} {name}_src {name} 1k"
                         for name, level in levels.items())
    log = spice.run(where, "zq_pad", f"""
{spice.include(DRIVER)}
xdrv pad pd_on pu_on odt_on {bits} vddq 0 driver
vvddq vddq 0 {where.vddq}
vpad pad 0 dc {where.vddq / 2} ac 1
{statics}
.control
ac lin 1 {hertz} {hertz}
let pad_farad = imag(-i(vpad)) / (2 * pi * {hertz})
print pad_farad
.endc
""")
    farad = spice.measures(log, ["pad_farad"])["pad_farad"]
    if not 0 < farad < 1e-11:
        raise spice.SimulationError(f"driver pad capacitance {farad} F is out of reason")
    return farad


def main():
    where = spice.corner()
    for name, measure in (("pd_leg", legs.pulldown_table), ("pu_leg", legs.pullup_table)):
        table = measure(where)
        code = legs.code_for(table, legs.TARGET_OHM)
        print(f"{name}_code = {code}")
        print(f"{name}_position_pct = {100 * code / (CODES - 1):.1f}")
        print(f"{name}_lsb_pct = {legs.step_pct(table, code):.3f}")
        print(f"{name}_full_ohm = {table[CODES - 1]:.2f}")
        print(f"{name}_empty_ohm = {table[0]:.4g}")

    tables, differences = decision_sweeps(where)
    (where.folder / "zq_tables.json").write_text(json.dumps(tables))
    pd_code = flip(tables["pd"])
    if pd_code is None:
        raise ValueError("the pd table never flips")
    pu_table = tables["pu"][str(pd_code)]
    pu_code = flip(pu_table)
    if pu_code is None:
        raise ValueError(f"the pu table at pd code {pd_code} never flips")
    searched_pd, searched_pu, differ = replay(where, tables)
    for pd, pu, select in differ:
        print(f"zq: decision differs from the table at pd {pd}, pu {pu}, select {select}", file=sys.stderr)
    print(f"pd_code = {pd_code}")
    print(f"pu_code = {pu_code}")
    print(f"pd_flips = {len(flips(tables['pd']))}")
    print(f"pu_flips = {len(flips(pu_table))}")
    print(f"pd_position_pct = {100 * pd_code / (CODES - 1):.1f}")
    print(f"pu_position_pct = {100 * pu_code / (CODES - 1):.1f}")
    print(f"pd_flip_mv = {differences['pd'][pd_code]:.3f}")
    print(f"pd_neighbour_mv = {differences['pd'][pd_code - 1]:.3f}")
    print(f"pu_flip_mv = {differences['pu'][str(pd_code)][pu_code]:.3f}")
    print(f"pu_neighbour_mv = {differences['pu'][str(pd_code)][pu_code - 1]:.3f}")
    print(f"pd_offset_mv = {(differences['pd'][pd_code] + differences['pd'][pd_code - 1]) / 2:.3f}")
    print(f"pu_offset_mv = {(differences['pu'][str(pd_code)][pu_code] + differences['pu'][str(pd_code)][pu_code - 1]) / 2:.3f}")
    for name, value in driver_ohms(where, pd_code, pu_code).items():
        print(f"{name} = {value:.4g}")
    print(f"search_differences = {len(differ)}")
    print(f"search_pd_code = {searched_pd}")
    print(f"search_pu_code = {searched_pu}")
    searched = driver_ohms(where, searched_pd, searched_pu)
    print(f"search_ron_pd_ohm = {searched['ron_pd_ohm']:.4g}")
    print(f"search_odt_ohm = {searched['odt_ohm']:.4g}")
    print(f"driver_pad_ff = {1e15 * pad_capacitance(where, searched_pd, searched_pu):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"zq: {error}", file=sys.stderr)
        sys.exit(1)
