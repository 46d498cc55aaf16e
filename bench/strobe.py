#!/usr/bin/env python3
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import lane, legs, spice  # noqa: E402
from model import link  # noqa: E402

UI = link.UI
SETTLE_UI = 16
BENCH_UI = 80
LANE_UI = 32
SAVES = ["v(dqs_t)", "v(dqs_c)", "v(dqs_out)"]


def deck(where, channel, odt, count):
    """DQS_t and DQS_c from the DRAM end through their channels into pads with ODT, and the strobe receiver."""
    vdd, vddq = where.vdd, where.vddq
    clock = [1 - (index % 2) for index in range(count)]
    start, end, _ = lane.window(count, SETTLE_UI)
    stop = end + 1e-9
    pd = " ".join(f"pd{bit}" for bit in range(7))
    pu = " ".join(f"pu{bit}" for bit in range(7))
    pins = []
    for side, pattern in (("t", clock), ("c", [1 - bit for bit in clock])):
        pins += [f"vdqs_{side} dqs_src_{side} 0 PWL({lane.data_pwl(pattern, 0, vddq)})",
                 f"xdram_{side} dqs_src_{side} dqs_dram_{side} 0 dram_drv",
                 f"xch_{side} dqs_dram_{side} dqs_{side} 0 {lane.CHANNELS[channel]}",
                 f"xesd_{side} dqs_{side} vddq 0 pad_esd",
                 f"xdrv_{side} dqs_{side} pd_on pu_on odt_on {pd} {pu} vddq 0 driver",
                 f"cw_pad_{side} dqs_{side} 0 30f  $ wire load, as on the dq pad"]
    levels = {node: value for node, value in lane.Codes(odt=odt).nodes().items() if node[:2] in ("pd", "pu", "od")}
    return f"""
{spice.include("cells/driver.spice", *lane.PARTS)}

* supplies
vdd_strobe vdd_strobe 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vddq vddq 0 {vddq}

* strobe pins
{chr(10).join(pins)}
{lane.static_sources(levels, vddq)}

* receiver and the dll's reference input
* the receiver has no vref, so its filter's vref half is tied off
xbias vmid vhalfq nbias vdd_bias vddq 0 bias
xfilter 0 nbias spare nbias_rx 0 rx_filter
xdqs_rx dqs_t dqs_c dqs_c dqs_out nbias_rx vdd_strobe 0 rx_amp
cdll_ref dqs_out 0 20f

.options method=gear klu rshunt=1e9 reltol=5e-3 abstol=1e-10 vntol=1e-5

.control
save {" ".join(SAVES)} i(vdd_strobe)
tran 5p {stop:.4e} 0 10p
meas tran energy_strobe integ i(vdd_strobe) from={start:.4e} to={end:.4e}
wrdata strobe.txt {" ".join(SAVES)}
.endc
"""


def edge_delays(time, difference, output, level, start, end):
    """Delays from each crossing of the differential input through 0 to the output's next crossing of level
    in the same sense, for output crossings between start and end; rising and falling delays as two arrays."""
    inputs, input_sense = link.crossings(time, difference, 0.0)
    outputs, output_sense = link.crossings(time, output, level)
    keep = (outputs > start) & (outputs < end)
    delays = {1: [], -1: []}
    for moment, sense in zip(outputs[keep], output_sense[keep]):
        before = inputs[(inputs < moment) & (input_sense == sense)]
        if len(before):
            delays[sense].append(moment - before[-1])
    for sense, name in ((1, "rising"), (-1, "falling")):
        if len(delays[sense]) < 2:
            raise link.MeasureError(f"fewer than two {name} output edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return np.array(delays[1]), np.array(delays[-1])


def duty_and_spread(time, difference, output, level, start, end, ui=UI, origin=0.0):
    """Duty error (mean falling less mean rising delay) and the spread of output crossings folded on one UI, in UI."""
    rising, falling = edge_delays(time, difference, output, level, start, end)
    found, _ = link.crossings(time, output, level)
    spread, _ = link.crossing_spread((found[(found > start) & (found < end)] - origin) / ui)
    return (falling.mean() - rising.mean()) / ui, spread


def run(where, channel, odt, cycles, name):
    """Strobe receiver figures over `cycles` UI of the strobe at the ODT code, after SETTLE_UI."""
    count = SETTLE_UI + cycles
    log = spice.run(where, name, deck(where, channel, odt, count))
    time, (true, complement, output) = spice.wrdata(where.folder / "strobe.txt", len(SAVES))
    start, end, _ = lane.window(count, SETTLE_UI)
    duty, spread = duty_and_spread(time, true - complement, output, where.vdd / 2, start, end, origin=lane.START)
    charge = spice.measures(log, ["energy_strobe"])["energy_strobe"]
    return {"duty_error_ui": duty, "crossing_spread_ui": spread, "energy_j_per_ui": -charge * where.vdd / cycles}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("channel", choices=sorted(lane.CHANNELS))
    parser.add_argument("--odt", type=int, help="ODT code in place of the one nearest 240 ohm a leg")
    args = parser.parse_args()
    where = spice.corner()
    odt = args.odt if args.odt is not None else legs.code_for(legs.pullup_table(where), legs.TARGET_OHM)
    figures = run(where, args.channel, odt, BENCH_UI, "strobe")
    print(f"odt_code = {odt}")
    print(f"duty_error_ui = {figures['duty_error_ui']:.4f}")
    print(f"crossing_spread_ui = {figures['crossing_spread_ui']:.4f}")
    print(f"energy_pj_per_ui = {figures['energy_j_per_ui'] * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, link.MeasureError, ValueError) as error:
        print(f"strobe failed: {error}", file=sys.stderr)
        sys.exit(1)
