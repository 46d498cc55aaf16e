#!/usr/bin/env python3
import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import blocks, lane, legs, rx, spice, strobe  # noqa: E402
from model import link, pda  # noqa: E402

UI = link.UI
BITS = 8
SETTLE_BITS = 16
MEASURED_BITS = 64
TAIL_BITS = 4
# eight phases spread over one prbs7 period
PHASE_STEP = 16
PATTERNS = ("phases", "in_phase", "half_inverted")
CK_OHM = 200
CK_EDGE = 50e-12
DQS_OHM = 40


def pattern(name, count):
    """The bits of the eight pads for one pattern, a row a pad."""
    if name == "phases":
        sequence = link.prbs7(count + PHASE_STEP * (BITS - 1))
        return [sequence[PHASE_STEP * bit:PHASE_STEP * bit + count] for bit in range(BITS)]
    if name == "in_phase":
        return [link.prbs7(count)] * BITS
    if name == "half_inverted":
        sequence = link.prbs7(count)
        return [sequence] * (BITS // 2) + [1 - sequence] * (BITS // 2)
    raise link.MeasureError(f"no byte pattern named {name!r}")


def saves():
    names = [f"v(pad{k})" for k in range(BITS)]
    names += [f"v(xbyte.{node}{k})" for node in ("vref_rx", "nbias_rx", "tap_e") for k in range(BITS)]
    return names + ["v(xbyte.vref)", "v(xbyte.nbias)"]


def deck(where, rows, odt, vref_code, low, high, data):
    """Eight DRAM ends and long channels into the byte, with its strobe receiver on a toggling DQS pair."""
    vdd, vddq = where.vdd, where.vddq
    count = len(rows[0])
    pins = []
    for k, bits in enumerate(rows):
        pins += [f"vdata{k} dq_src{k} 0 PWL({lane.data_pwl(bits, 0, vddq)})",
                 f"xdram{k} dq_src{k} dq_dram{k} 0 dram_drv",
                 f"xch{k} dq_dram{k} pad{k} 0 {lane.CHANNELS['long']}"]
    nodes = lane.Codes(odt=odt, vref=vref_code, trim_a=rx.TRIM, trim_b=rx.TRIM).nodes()
    driver = {node: value for node, value in nodes.items() if node[:2] in ("pd", "pu", "od")}
    codes = {node: value for node, value in nodes.items() if node[0] in "vt"}
    toggle = [index % 2 for index in range(count)]
    pd = " ".join(f"pd{k}" for k in range(7))
    pu = " ".join(f"pu{k}" for k in range(7))
    ck_delay = lane.START + 0.25 * UI
    stop = lane.START + count * UI
    return f"""
{spice.include("cells/driver.spice", "cells/delay_line.spice", "cells/byte.spice", *lane.PARTS)}

* supplies
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}

* dram ends and channels
{chr(10).join(pins)}

* byte
xbyte {" ".join(f"pad{k}" for k in range(BITS))} pd_on pu_on odt_on {pd} {pu} dqs_t dqs_c dqs v0 v1 v2 v3 v4 v5 t0a t1a t0b t1b ck vdd vddq 0 byte
{lane.static_sources(driver, vddq)}
{lane.static_sources(codes, vdd)}
cdll_ref dqs 0 20f  $ dll reference input, as in the lane

* strobe pair at the pad's levels
vdqs_t dqs_t_src 0 PWL({lane.data_pwl(toggle, low, high)})
vdqs_c dqs_c_src 0 PWL({lane.data_pwl([1 - bit for bit in toggle], low, high)})
rdqs_t dqs_t_src dqs_t {DQS_OHM}
rdqs_c dqs_c_src dqs_c {DQS_OHM}

* sampling clock of the early and late slicers
vck ck_src 0 pulse(0 {vdd} {ck_delay:.5e} {CK_EDGE} {CK_EDGE} {UI - CK_EDGE:.5e} {2 * UI:.5e})
rck ck_src ck {CK_OHM}

.options method=gear klu rshunt=1e9 reltol=5e-3 abstol=1e-10 vntol=1e-5

.control
save {" ".join(saves())}
tran 5p {stop:.4e} 0 10p
wrdata {data} {" ".join(saves())}
.endc
"""


def bit_centres(time, pad, level, start, end, ui=UI):
    """Bit-centre times between start and end, half a UI after the mean phase of the pad's crossings of
    level, and the bit at each (1 where the pad lies above level)."""
    times, _ = link.crossings(time, pad, level)
    times = times[(times >= start) & (times <= end)]
    if len(times) < 2:
        raise link.MeasureError(f"the pad crosses {level:.3f} V {len(times)} times in the window, too few for its bit centres")
    angle = 2 * np.pi * (times - start) / ui
    edge = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui
    first = start + (edge + ui / 2) % ui
    centres = first + ui * np.arange(int(np.floor((end - first) / ui)) + 1)
    bits = (np.interp(centres, time, pad) > level).astype(int)
    return centres, bits


def sampled(time, wave, centres):
    values = np.interp(centres, np.asarray(time, dtype=float), np.asarray(wave, dtype=float))
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise link.MeasureError("fewer than two finite samples at the bit centres")
    return values


def shift(time, wave, centres, bits):
    """Mean of the wave at the bit centres under a 1 minus its mean under a 0."""
    values = sampled(time, wave, centres)
    bits = np.asarray(bits)
    if len(bits) != len(values) or not np.any(bits == 1) or not np.any(bits == 0):
        raise link.MeasureError("the bit centres need both a 1 and a 0, one bit a centre")
    return float(values[bits == 1].mean() - values[bits == 0].mean())


def disturbance(time, wave, centres):
    """Largest deviation of the wave from its own mean at the bit centres."""
    values = sampled(time, wave, centres)
    return float(np.max(np.abs(values - values.mean())))


def duty_error_ui(time, pad, vref, out, level, start, end, ui=UI):
    """Mean falling less mean rising delay from the pad's crossing of its receiver's vref to the output's."""
    rising, falling = strobe.edge_delays(time, np.asarray(pad) - np.asarray(vref), out, level, start, end)
    return float(falling.mean() - rising.mean()) / ui


def worst(values):
    """The name and value of the largest magnitude in a mapping; the first of equals."""
    if not values:
        raise link.MeasureError("nothing to take the worst of")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def figures(time, waves, vdd, start, end):
    """Per receiver: Vref shift and disturbance, nbias disturbance at its filter and at the shared bias, and
    the duty error, each in volts or UI."""
    found = {}
    for k in range(BITS):
        vref = waves[f"v(xbyte.vref_rx{k})"]
        pad = waves[f"v(pad{k})"]
        centres, bits = bit_centres(time, pad, float(np.mean(vref)), start, end)
        found[k] = {"vref_shift": shift(time, vref, centres, bits),
                    "vref_disturbance": disturbance(time, vref, centres),
                    "nbias_disturbance": disturbance(time, waves[f"v(xbyte.nbias_rx{k})"], centres),
                    "nbias_shared_disturbance": disturbance(time, waves["v(xbyte.nbias)"], centres),
                    "vref_dac_disturbance": disturbance(time, waves["v(xbyte.vref)"], centres),
                    "duty_error": duty_error_ui(time, pad, vref, waves[f"v(xbyte.tap_e{k})"], vdd / 2, start, end)}
    return found


def codes(where):
    """ODT code nearest 240 ohm a leg from the corner's pull-up table, and the model's Vref code on the
    pad's one-bit pulse at that code, from the corner's own dac table."""
    odt = legs.code_for(legs.pullup_table(where), legs.TARGET_OHM)
    pulse = blocks.pad_pulse(where, "long", odt)
    levels = lane.vref_table(where)
    eye = pda.eye(pulse["pulse_time_s"], pulse["pulse_pad_v"], pulse["low_v"], pulse["high_v"], UI, levels=levels)
    return odt, eye.vref_code, pulse["low_v"], pulse["high_v"]


def run(where, name, odt, vref_code, low, high, count):
    rows = pattern(name, count)
    data = f"byte_{name}.txt"
    (where.folder / data).unlink(missing_ok=True)
    spice.run(where, f"byte_{name}", deck(where, rows, odt, vref_code, low, high, data))
    time, waves = spice.wrdata(where.folder / data, len(saves()))
    start = lane.START + SETTLE_BITS * UI
    return figures(time, dict(zip(saves(), waves)), where.vdd, start, start + MEASURED_BITS * UI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--patterns", default=",".join(PATTERNS), help="development aid: some of the patterns")
    args = parser.parse_args()
    where = spice.corner()
    where.folder.mkdir(parents=True, exist_ok=True)
    odt, vref_code, low, high = codes(where)
    print(f"odt_code = {odt}")
    print(f"vref_code = {vref_code}")

    # One pattern at a time: a byte deck takes about 2.8 GB, and nine at once (three patterns at three
    # corners) ran the machine out of memory.
    count = SETTLE_BITS + MEASURED_BITS + TAIL_BITS
    names = args.patterns.split(",")
    results = [run(where, name, odt, vref_code, low, high, count) for name in names]
    found = {}
    for name, result in zip(names, results):
        for k, values in result.items():
            for key, value in values.items():
                found.setdefault(key, {})[(name, k)] = value
        for key in ("vref_shift", "vref_disturbance", "nbias_disturbance"):
            _, value = worst({place: value for place, value in found[key].items() if place[0] == name})
            print(f"{key}_{name}_mv = {abs(value) * 1e3:.3f}")

    for key in ("vref_shift", "vref_disturbance", "nbias_disturbance", "nbias_shared_disturbance", "vref_dac_disturbance"):
        (name, k), value = worst(found[key])
        print(f"{key}_mv = {abs(value) * 1e3:.3f}")
        print(f"{key}_receiver = {k}")
    _, value = worst(found["vref_shift"])
    print(f"vref_shift_signed_mv = {value * 1e3:.3f}")
    (name, k), value = worst(found["duty_error"])
    print(f"duty_error_ui = {value:.4f}")
    print(f"duty_error_receiver = {k}")
    print(f"bits_measured = {MEASURED_BITS}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, link.MeasureError, ValueError) as error:
        print(f"byte failed: {error}", file=sys.stderr)
        sys.exit(1)
