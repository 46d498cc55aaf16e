#!/usr/bin/env python3
import pathlib
import sys

RES = "sky130_fd_pr__res_high_po w=1.41"
NFET = "sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
PFET = "sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"
BOTTOM = 46
TAPS = 64
TOP = 6
LEVELS = 6


def chain(prefix, nodes, lengths, notes):
    lines = []
    for index, (low, high) in enumerate(zip(nodes, nodes[1:])):
        note = f" $ {notes[index]}" if index in notes else ""
        lines.append(f"x{prefix}{index} {low} {high} vss {RES} l={lengths.get(index, '2')}{note}")
    return lines


def tree(level):
    count = TAPS >> (level + 1)
    inputs = [f"t{index}" for index in range(TAPS)] if level == 0 else [f"n{level}_{index}" for index in range(2 * count)]
    lines = []
    for index in range(count):
        out = "vref" if level == LEVELS - 1 else f"n{level + 1}_{index}"
        low, high = inputs[2 * index], inputs[2 * index + 1]
        note = " $ 1 um gates, six in series still settle in well under a microsecond" if level == 0 and index == 0 else ""
        lines += [f"xnl{level}_{index} {low} cb{level} {out} vss {NFET}{note}",
                  f"xpl{level}_{index} {low} c{level} {out} vddq {PFET}",
                  f"xnh{level}_{index} {high} c{level} {out} vss {NFET}",
                  f"xph{level}_{index} {high} cb{level} {out} vddq {PFET}"]
    return lines


def netlist():
    bottom = ["vss"] + [f"b{index}" for index in range(1, BOTTOM)] + ["t0"]
    top = ["t63"] + [f"u{index}" for index in range(1, TOP)] + ["vddq"]
    lines = [".subckt vref_dac vref c0 c1 c2 c3 c4 c5 vddq vss",
             "* written by cells/generate_vref_dac.py",
             "",
             "* bottom leg, 45.82 units to tap 0"]
    lines += chain("rb", bottom, {0: "1.415"}, {0: "0.818 of a unit, so tap 0 sits at 0.40 vddq",
                                                 1: "740 ohm unit, 85 kohm ladder keeps the current near 20 ua"})
    lines += ["", "* tap segments"]
    lines += chain("rs", [f"t{index}" for index in range(TAPS)], {}, {})
    lines += ["", "* top leg, 5.73 units above tap 63"]
    lines += chain("ru", top, {TOP - 1: "1.125"}, {TOP - 1: "0.727 of a unit, so tap 63 sits at 0.95 vddq"})
    lines += ["", "* code inverters"]
    for bit in range(LEVELS):
        lines += [f"xni{bit} cb{bit} c{bit} vss vss {NFET}", f"xpi{bit} cb{bit} c{bit} vddq vddq {PFET}"]
    for level in range(LEVELS):
        lines += ["", f"* tree level {level}"] + tree(level)
    lines += ["", "* decoupling",
              "xcd vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf against kickback from the rx_amp gate",
              ".ends vref_dac"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    path = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else pathlib.Path(__file__).resolve().parent / "vref_dac.spice"
    path.write_text(netlist())
