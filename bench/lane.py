#!/usr/bin/env python3
"""Read lane: PRBS7 from the DRAM end through a channel into the transistor slice."""

import argparse
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import power_split, spice  # noqa: E402
from model import link, pda  # noqa: E402

UI = link.UI
SETTLE_BITS = 32
COMPARED_BITS = 256
START = 3e-9
EDGE = 80e-12 / 0.6
PIPELINE = 12e-9
LANE_BITS = SETTLE_BITS + COMPARED_BITS + int(PIPELINE / UI) + 16
PHASE_CODES = 16
READ_DELAY = 2.5e-9
# the ladder's design level nearest 0.68 vddq, 0.40 + 0.55 x 32 / 63
LOAD_VREF_CODE = 32
CHANNELS = {"long": "channel_long", "short": "channel_short"}
PARENTS = ["cells/driver.spice", "cells/delay_line.spice", "cells/rx_slice.spice", "cells/dq_slice.spice"]
PARTS = ["bench/dram_drv.spice", "bench/channel_short.spice", "bench/channel_long.spice", "bench/dll_taps.spice"]
GROUPS = ("ev", "od", "ea", "la")


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def gray(code):
    return code ^ (code >> 1)


def data_pwl(bits, low, high, start=START):
    """PWL of a bit stream, each edge centred on its bit boundary."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * UI
            points += [(edge - EDGE / 2, high if bits[index - 1] else low), (edge + EDGE / 2, high if bits[index] else low)]
    return " ".join(f"{time:.4e} {value:.4g}" for time, value in points)


class Codes:
    def __init__(self, odt=64, vref=35, trim_a=1, trim_b=1, phase=0):
        self.odt, self.vref, self.trim_a, self.trim_b, self.phase = odt, vref, trim_a, trim_b, phase

    def nodes(self):
        """Static code nodes of dq_slice with their levels (1 = vdd)."""
        level = {"pd_on": 0, "pu_on": 0, "odt_on": 1}
        level |= {f"pd{bit}": 0 for bit in range(7)}
        level |= {f"pu{bit}": value for bit, value in enumerate(bits_of(self.odt, 7))}
        level |= {f"v{bit}": value for bit, value in enumerate(bits_of(self.vref, 6))}
        level |= dict(zip(["t0a", "t1a"], bits_of(self.trim_a, 2))) | dict(zip(["t0b", "t1b"], bits_of(self.trim_b, 2)))
        level |= {f"s{bit}": value for bit, value in enumerate(bits_of(gray(self.phase), 4))}
        return level

    def __str__(self):
        return f"odt={self.odt} vref={self.vref} trim_a={self.trim_a} trim_b={self.trim_b} phase={self.phase}"


def static_sources(levels, supply):
    """Each code through 1 kOhm from its own DC level."""
    lines = []
    for node, value in levels.items():
        lines.append(f"vc_{node} c_{node} 0 {supply if value else 0}")
        lines.append(f"rc_{node} c_{node} {node} 1k")
    return "\n".join(lines)


def slice_ports():
    taps = " ".join(f"p{k}" for k in range(16))
    pd = " ".join(f"pd{k}" for k in range(7))
    pu = " ".join(f"pu{k}" for k in range(7))
    outs = " ".join(f"{group}{k}" for group in GROUPS for k in range(4))
    return (f"pad pd_on pu_on odt_on {pd} {pu} {taps} t0a t1a t0b t1b s0 s1 s2 s3 rst rclk {outs} "
            f"vref nbias vmid vdd_rx vddq 0")


def deck(where, channel, codes, bits, stop, saves, data="lane.txt", split=None):
    """The lane: DRAM end, channel, pad and termination for DQ, the slice and the DLL taps.

    split is rx_slice with its blocks on supply sources of their own and those blocks' names, as
    power_split.write_split gives them. The deck then measures each block's charge.
    """
    vdd, vddq = where.vdd, where.vddq
    start, end, _ = window(len(bits))
    parents, blocks = PARENTS, []
    if split is not None:
        parents = [split[0] if part == "cells/rx_slice.spice" else part for part in PARENTS]
        blocks = split[1]
    block_currents = [f"i(v.xdq.xrx.vsplit_{name})" for name in blocks]
    block_measures = [f"meas tran q_{name} integ i(v.xdq.xrx.vsplit_{name}) from={start:.4e} to={end:.4e}"
                      for name in blocks]
    return f"""
{spice.include(*parents, *PARTS)}

* supplies
vdd_rx vdd_rx 0 {vdd}
vddq vddq 0 {vddq}
vdd_dll vdd_dll 0 {vdd}
vdd_ref vdd_ref 0 {vdd}
vddq_ref vddq_ref 0 {vddq}

* dram end and channel
vdata dq_src 0 PWL({data_pwl(bits, 0, vddq)})
xdram dq_src dq_dram 0 dram_drv
xch dq_dram pad 0 {CHANNELS[channel]}

* The taps stand for the DLL aligned to the strobe. The strobe pins run in bench/strobe.py,
* which the lane calls for the strobe receiver's energy.
xdll {" ".join(f"p{k}" for k in range(16))} vdd_dll 0 dll_taps tdll={START} vhigh={vdd}

* the byte's references, one eighth of them this bit's
xbias vmid vhalfq nbias vdd_ref vddq_ref 0 bias
xvref vref v0 v1 v2 v3 v4 v5 vddq_ref 0 vref_dac

* slice
xdq {slice_ports()} dq_slice
{static_sources(codes.nodes(), vdd)}
vrst rst_src 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0)
rrst rst_src rst 1k

* input pins and wire of the logic's capture flops
{chr(10).join(f"cq_{group}{k} {group}{k} 0 5f" for group in GROUPS for k in range(4))}

* with the default tolerances the lane took 9 to 14 newton steps a point once data moved; these keep it near 3
* rshunt gives the channels' t lines a dc path for klu's operating point
.options method=gear klu rshunt=1e9 reltol=5e-3 abstol=1e-10 vntol=1e-5

.control
save {" ".join(saves)} i(vdd_rx) i(vddq) i(vdd_ref) i(vddq_ref) i(vdd_dll) {" ".join(block_currents)}
tran 5p {stop:.4e} 0 10p
rusage accept rejected traniter
meas tran energy_vdd integ i(vdd_rx) from={start:.4e} to={end:.4e}
meas tran energy_ref_vdd integ i(vdd_ref) from={start:.4e} to={end:.4e}
meas tran energy_ref_vddq integ i(vddq_ref) from={start:.4e} to={end:.4e}
meas tran energy_odt integ i(vddq) from={start:.4e} to={end:.4e}
meas tran energy_dll integ i(vdd_dll) from={start:.4e} to={end:.4e}
{chr(10).join(block_measures)}
wrdata {data} {" ".join(saves)}
.endc
"""


def pad_deck(where, channel, odt, bits, stop):
    """The DQ pad (DRAM end, channel, pad, driver with ODT on) with the slice's own loads on it: the pad
    wire, rx_amp against vref_dac through its filter, and the delay line on rx_amp's output.

    The pulse sets the Vref code, so the dac stands at LOAD_VREF_CODE here, which only loads the pad.
    """
    levels = Codes(odt=odt, vref=LOAD_VREF_CODE).nodes()
    wanted = {node: value for node, value in levels.items() if node[:2] in ("pd", "pu", "od")}
    codes = {node: value for node, value in levels.items() if node[0] == "v"}
    trims = {node: 0 for node in ("t0a", "t1a", "t0b", "t1b")}
    return f"""
{spice.include("cells/driver.spice", "cells/delay_line.spice", *PARTS)}
vddq vddq 0 {where.vddq}
vdd_rx vdd_rx 0 {where.vdd}
vdata dq_src 0 PWL({data_pwl(bits, 0, where.vddq)})
xdram dq_src dq_dram 0 dram_drv
xch dq_dram pad 0 {CHANNELS[channel]}
xesd pad vddq 0 pad_esd
xdrv pad pd_on pu_on odt_on {" ".join(f"pd{k}" for k in range(7))} {" ".join(f"pu{k}" for k in range(7))} vddq 0 driver
{static_sources(wanted, where.vddq)}

* the slice's loads on the pad
cw_pad pad 0 30f  $ wire load, as in dq_slice
xbias vmid vhalfq nbias vdd_rx vddq 0 bias
xvref vref v0 v1 v2 v3 v4 v5 vddq 0 vref_dac
xfilter vref nbias vref_rx nbias_rx 0 rx_filter
xrx pad vref_rx 0 tap_e nbias_rx vdd_rx 0 rx_amp
xline tap_e tap_c tap_l t0a t1a t0b t1b vdd_rx 0 delay_line
{static_sources(trims | codes, where.vdd)}
.options method=gear klu rshunt=1e9 reltol=5e-3 abstol=1e-10 vntol=1e-5

.control
save v(pad)
tran 5p {stop:.4e} 0 20p
wrdata pad.txt v(pad)
.endc
"""


def vref_table(where):
    """Vref DAC output against code, each code through 1 kOhm, at the corner."""
    steps = "\n".join(f"  let level = {where.vddq} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))\n"
                      f"  alter vc{bit} dc = $&level" for bit in range(6))
    body = f"""
xdac vref {" ".join(f"c{bit}" for bit in range(6))} vddq 0 vref_dac
vddq vddq 0 {where.vddq}
{chr(10).join(f"vc{bit} s{bit} 0 0{chr(10)}rc{bit} s{bit} c{bit} 1k" for bit in range(6))}
.control
let code = 0
while code < 64
{steps}
  op
  echo "vref_code $&code $&v(vref)"
  let code = code + 1
end
.endc
"""
    return parse_vref(spice.run(where, "vref_table", body))


def parse_vref(log):
    """The 64 Vref levels from the 'vref_code CODE VOLTS' rows of a log; a missing, repeated or garbled code
    fails, and so does a level that does not rise with the code."""
    found = {}
    for code, volts in re.findall(r"(?m)^vref_code\s+(\S+)\s+(\S+)\s*$", log):
        try:
            code, volts = int(float(code)), float(volts)
        except ValueError:
            raise spice.SimulationError(f"Vref table row 'vref_code {code} {volts}' is not a code and a level") from None
        if code in found:
            raise spice.SimulationError(f"Vref table gives code {code} twice")
        found[code] = volts
    missing = [code for code in range(64) if code not in found]
    if missing or len(found) != 64:
        raise spice.SimulationError(f"Vref table is missing codes {missing[:8]} of 0 to 63" if missing
                                    else f"Vref table has codes outside 0 to 63: {sorted(set(found) - set(range(64)))}")
    levels = [found[code] for code in range(64)]
    falling = [code for code in range(1, 64) if not levels[code] > levels[code - 1]]
    if falling:
        raise spice.SimulationError(f"Vref table does not rise at codes {falling[:8]}")
    return levels


def netlist_with(where, behavioural):
    """Development aid: the leaf netlist with some cells swapped for bench/behavioural views."""
    if not behavioural:
        return where.netlist
    text = where.netlist.read_text()
    for name in behavioural:
        text, count = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
        view = spice.ROOT / "bench" / "behavioural" / f"{name}.spice"
        if not view.exists():
            raise spice.SimulationError(f"no behavioural view {view}")
        text += "\n" + view.read_text()
    path = where.folder / "netlist_behavioural.spice"
    path.write_text(text)
    return path


SAVES = (["v(pad)", "v(xdq.xrx.vref_rx)", "v(xdq.xrx.tap_c)", "v(xdq.xrx.ck)", "v(xdq.xrx.ckb)", "v(rclk)"]
         + [f"v({group}{k})" for group in GROUPS for k in range(4)])

RUSAGE = {"seconds": spice.CPU_LINE, "points": "Accepted timepoints"}


def window(count, settle=SETTLE_BITS):
    """Start and end of the measured part of a lane of `count` bits, and the bits sent in it.

    It ends with the last bit sent, since the source holds that bit's level afterwards.
    """
    if not 0 <= settle < count:
        raise link.MeasureError(f"{count} bits leave none after {settle} settling bits")
    return START + settle * UI, START + count * UI, count - settle


def lane_bits(compared=COMPARED_BITS):
    """Bits simulated for a lane that compares about `compared` bits after its settling bits."""
    if compared < 2 * link.PERIOD:
        raise link.MeasureError(f"{compared} compared bits are fewer than two PRBS7 periods")
    return SETTLE_BITS + compared + int(PIPELINE / UI) + 16


def stepped(phase, steps):
    """The phase code moved by `steps` taps of 0.125 UI. The sixteen taps span one ck period, so the code wraps."""
    return (phase + steps) % PHASE_CODES


def option(name, default, environment=None):
    """An integer option from the environment, so that it reaches the bench through signoff; garbled text fails."""
    text = (os.environ if environment is None else environment).get(name, "").strip()
    if not text:
        return default
    try:
        return int(text)
    except ValueError:
        raise link.MeasureError(f"{name}={text!r} is not an integer") from None


def mean_vref(time, waves):
    """The filtered Vref at rx_amp, averaged from the first bit on."""
    return float(np.mean(waves["v(xdq.xrx.vref_rx)"][time > START]))


def eyes(time, waves, vdd, count):
    """Pad eye around the mean Vref and tap C eye around VDD/2 over the measured window."""
    start, end, _ = window(count)
    vref_level = mean_vref(time, waves)
    pad = link.eye(time, waves["v(pad)"], vref_level, start, end, origin=START)
    tap = link.eye(time, waves["v(xdq.xrx.tap_c)"], vdd / 2, start, end, origin=START)
    return pad, tap


def sampling_margins(time, data, clock, level, start, end, ui=UI):
    """Least time from a data crossing to a later rising clock edge, and from that edge to the next crossing, in UI.

    Both waves are taken at `level`. Only clock edges from start to end count, and each needs a data
    crossing on both sides of it.
    """
    changes, _ = link.crossings(time, data, level)
    edges, sense = link.crossings(time, clock, level)
    edges = edges[(sense > 0) & (edges >= start) & (edges <= end)]
    before = np.searchsorted(changes, edges)
    usable = (before > 0) & (before < len(changes))
    if not usable.any():
        raise link.MeasureError("no rising clock edge in the window has a data crossing on both sides")
    edges, before = edges[usable], before[usable]
    early = float(np.min(edges - changes[before - 1])) / ui
    late = float(np.min(changes[before] - edges)) / ui
    return early, late


def sent_bits(count):
    return link.prbs7(count)


def simulate(where, channel, codes, count, name, split=None):
    bits = sent_bits(count)
    stop = START + count * UI + 2e-9
    log = spice.run(where, name, deck(where, channel, codes, bits, stop, SAVES, f"{name}.txt", split))
    time, waves = spice.wrdata(where.folder / f"{name}.txt", len(SAVES))
    return dict(zip(SAVES, waves)), time, log, stop


def read_words(time, waves, vdd, stop):
    """Deserialiser outputs read once an rclk period, READ_DELAY after each rising rclk edge."""
    edges, sense = link.crossings(time, waves["v(rclk)"], vdd / 2)
    reads = edges[sense > 0] + READ_DELAY
    reads = reads[(reads > START + SETTLE_BITS * UI + PIPELINE) & (reads < stop)]
    if len(reads) < 2:
        raise link.MeasureError("rclk did not run: fewer than two reads")
    received, parity = [], []
    for moment in reads:
        for k in range(4):
            for group, odd in (("ev", 0), ("od", 1)):
                received.append(int(np.interp(moment, time, waves[f"v({group}{k})"]) > vdd / 2))
                parity.append(odd)
    return np.array(received), np.array(parity), reads


def cost(log, bits):
    """CPU seconds of the whole ngspice run and accepted time points of its transient, a simulated bit.

    The seconds are the child's rusage as bench/spice.py writes it into the log, the points ngspice's own
    rusage line.
    """
    found = {}
    for key, label in RUSAGE.items():
        match = re.findall(rf"(?m)^{label}\s*=\s*([-+0-9.eE]+)\s*$", log)
        if len(match) != 1:
            raise spice.SimulationError(f"rusage line '{label}' found {len(match)} times, expected once")
        try:
            found[key] = float(match[0])
        except ValueError:
            raise spice.SimulationError(f"rusage line '{label}' holds {match[0]!r}, not a number") from None
    return found["seconds"] / bits, found["points"] / bits


def energy(charges, vdd, vddq, bits, strobe_j):
    """Energy figures in pJ a bit from the lane's supply charges over `bits` bits.

    charges holds the integrals of the supply source currents (negative when drawn): energy_vdd for the
    receive path, energy_dll for the DLL's tap drivers into this bit's tap lines on vdd_dll at VDD,
    energy_ref_vdd and energy_ref_vddq for the bias and vref_dac, and energy_odt for the pad's driver in
    termination. strobe_j is the strobe receiver's energy in one UI. The references and the strobe
    receiver serve a byte of eight bits.
    """
    if bits <= 0:
        raise link.MeasureError(f"energy over {bits} bits")
    receive = -charges["energy_vdd"] * vdd / bits
    taps = -charges["energy_dll"] * vdd / bits
    reference = -(charges["energy_ref_vdd"] * vdd + charges["energy_ref_vddq"] * vddq) / bits
    shared = reference + strobe_j
    return {"rx_energy_pj_per_bit": (receive + taps + shared / 8) * 1e12,
            "rx_energy_one_bit_pj_per_bit": (receive + taps + shared) * 1e12,
            "tap_energy_pj_per_bit": taps * 1e12,
            "odt_energy_pj_per_bit": -charges["energy_odt"] * vddq / bits * 1e12,
            "bias_vref_energy_pj_per_ui": reference * 1e12}


def strobe_energy(where, channel, codes):
    from bench import strobe
    return strobe.run(where, channel, codes.odt, strobe.LANE_UI, "lane_strobe")["energy_j_per_ui"]


def agreement_pct(model, lane):
    """Absolute error of a model figure against the transistor lane's, in percent of the lane's."""
    if not lane > 0:
        raise link.MeasureError(f"the lane's figure {lane} is not positive, so no agreement can be taken")
    return 100 * abs(model - lane) / lane


def model_eyes(slice, worst, count, vref):
    """The model's pad eye over the lane's own sent bits, window and Vref, beside its worst-case eye."""
    start, end, _ = window(count)
    sent = pda.slice_sent_eye(slice, sent_bits(count), START, start, end, vref)
    return {"model_prbs_eye_height_mv": sent["height_v"] * 1e3, "model_prbs_eye_width_ui": sent["width_ui"],
            "model_worst_eye_height_mv": worst["model_eye_height_mv"],
            "model_worst_eye_width_ui": worst["model_eye_width_ui"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("channel", choices=sorted(CHANNELS))
    parser.add_argument("--behavioural", default="", help="development aid: cells swapped for behavioural views")
    parser.add_argument("--codes", default="", help="odt,vref,trim_a,trim_b,phase in place of the chosen codes")
    parser.add_argument("--phase-steps", type=int, default=option("LANE_PHASE_STEPS", 0),
                        help="taps of 0.125 UI added to the chosen phase code (default $LANE_PHASE_STEPS or 0)")
    parser.add_argument("--compared-bits", type=int, default=option("LANE_COMPARED_BITS", COMPARED_BITS),
                        help=f"bits to compare after settling (default $LANE_COMPARED_BITS or {COMPARED_BITS})")
    args = parser.parse_args()
    count = lane_bits(args.compared_bits)
    where = spice.corner()
    where = dataclasses.replace(where, netlist=netlist_with(where, [name for name in args.behavioural.split(",") if name]))

    slice, model = None, None
    if args.codes:
        codes = Codes(*[int(word) for word in args.codes.split(",")])
    else:
        from bench import blocks
        slice, model, trained, ohms, edges = blocks.measure(where, args.channel)
        blocks.report(slice, model, trained, ohms, edges)
        codes = Codes(trained["pu_code"], slice.vref_code, slice.trim_a, slice.trim_b, trained["phase_code"][0])
    if args.phase_steps:
        print(f"chosen_phase_code = {codes.phase}")
        print(f"phase_steps = {args.phase_steps}")
        codes.phase = stepped(codes.phase, args.phase_steps)
    for name in ("odt", "vref", "trim_a", "trim_b", "phase"):
        print(f"{name}_code = {getattr(codes, name)}")

    split = power_split.write_split(where.folder) if args.channel == "long" else None
    waves, time, log, stop = simulate(where, args.channel, codes, count, f"lane_{args.channel}", split)
    seconds, points = cost(log, count)
    print(f"lane_cpu_s_per_bit = {seconds:.3f}")
    print(f"lane_points_per_bit = {points:.1f}")

    received, parity, reads = read_words(time, waves, where.vdd, stop)
    result = link.compare(received, parity)
    suffix = args.channel
    print(f"errors_{suffix} = {result['errors']}")
    print(f"bits_{suffix} = {result['bits']}")
    if args.channel == "long":
        print(f"errors_even_long = {result['errors_even']}")
        print(f"errors_odd_long = {result['errors_odd']}")
        sent = window(count)[2]
        pad, tap = eyes(time, waves, where.vdd, count)
        print(f"eye_height_mv = {pad['height_v'] * 1e3:.1f}")
        print(f"eye_width_ui = {pad['width_ui']:.4f}")
        print(f"tap_c_eye_width_ui = {tap['width_ui']:.4f}")
        if model is not None:
            vref = mean_vref(time, waves)
            print(f"eye_vref_mv = {vref * 1e3:.1f}")
            found = model_eyes(slice, model, count, vref)
            for name in ("model_prbs_eye_height_mv", "model_worst_eye_height_mv"):
                print(f"{name} = {found[name]:.1f}")
            for name in ("model_prbs_eye_width_ui", "model_worst_eye_width_ui"):
                print(f"{name} = {found[name]:.4f}")
            height = agreement_pct(found["model_prbs_eye_height_mv"], pad["height_v"] * 1e3)
            width = agreement_pct(found["model_prbs_eye_width_ui"], pad["width_ui"])
            print(f"eye_height_error_pct = {height:.2f}")
            print(f"eye_width_error_pct = {width:.2f}")

        charges = spice.measures(log, ["energy_vdd", "energy_ref_vdd", "energy_ref_vddq", "energy_odt", "energy_dll"])
        strobe = strobe_energy(where, args.channel, codes)
        for name, value in energy(charges, where.vdd, where.vddq, sent, strobe).items():
            print(f"{name} = {value:.4f}" if name == "bias_vref_energy_pj_per_ui" else f"{name} = {value:.3f}")
        print(f"strobe_rx_energy_pj_per_ui = {strobe * 1e12:.4f}")

        seconds = sent * UI
        blocks = power_split.block_powers(power_split.charges(log, split[1]), charges["energy_vdd"], where.vdd, seconds)
        for name, watts in blocks.items():
            print(f"power_{name}_uw = {watts * 1e6:.1f}")
        print(f"power_vdd_uw = {-charges['energy_vdd'] * where.vdd / seconds * 1e6:.1f}")
        print(f"power_dll_uw = {-charges['energy_dll'] * where.vdd / seconds * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, link.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
