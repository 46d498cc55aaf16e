#!/usr/bin/env python3
"""Writes cells/phase_mux.spice, the 16:1 phase selector, from its regular parts."""

import argparse
import pathlib

OUT = pathlib.Path(__file__).resolve().parent / "phase_mux.spice"
DIFFUSION = 0.29
PORTS = [f"p{k}" for k in range(16)] + [f"s{bit}" for bit in range(4)] + ["rst", "ck", "ckb", "vdd", "vss"]


def number(value):
    return f"{round(value, 4):g}"


def fet(name, kind, drain, gate, source, width, length=0.15, note=""):
    bulk = "vdd" if kind == "p" else "vss"
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    card = (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}fet_01v8 l={number(length)} w={number(width)} nf=1 "
            f"ad={number(area)} as={number(area)} pd={number(perimeter)} ps={number(perimeter)}")
    return f"{card}  $ {note}" if note else card


def inverter(name, out, into, p_width=0.84, n_width=0.42, note=""):
    return [fet(f"{name}_p", "p", out, into, "vdd", p_width, note=note), fet(f"{name}_n", "n", out, into, "vss", n_width)]


def gray(code):
    return code ^ (code >> 1)


def selector(side):
    """The pass-gate tree of ck (taps p0..p15) or ckb (taps p8..p7): tap gates on the low Gray bits, group gates on the high ones."""
    offset = 8 if side == "ckb" else 0
    lines = ["", f"* {side} selector, tap level"]
    for code in range(16):
        group, enable = gray(code) >> 2, gray(code) & 3
        tap, node = f"p{(code + offset) % 16}", f"{side}_g{group}"
        note = "pass gates keep each tap near 7 fF and the group node near 20 fF" if code == 0 else ""
        lines += [fet(f"{side}_tap{code}_n", "n", node, f"en{enable}", tap, 1.5, note=note),
                  fet(f"{side}_tap{code}_p", "p", node, f"en{enable}_b", tap, 3)]
    lines += ["", f"* {side} selector, group level"]
    for group in range(4):
        note = "four of these and the driver input load the mux node" if group == 0 else ""
        lines += [fet(f"{side}_grp{group}_n", "n", f"{side}_m", f"gs{group}", f"{side}_g{group}", 1.5, note=note),
                  fet(f"{side}_grp{group}_p", "p", f"{side}_m", f"gs{group}_b", f"{side}_g{group}", 3)]
    return lines


def drivers():
    return [
        "",
        "* ck driver",
        fet("ck_buf_p", "p", "ck_a", "ck_m", "vdd", 4, note="fan-out of about two and a half into the output stage"),
        fet("ck_buf_n", "n", "ck_a", "ck_m", "vss", 4, 0.3, note="long channel halves the vt mismatch that sets the rising-edge skew"),
        fet("ck_out_p", "p", "ck", "ck_a", "vdd", 14, note="about 90 fF of clock pins and wire; wide p so that ck rises as fast as it falls"),
        fet("ck_out_n", "n", "ck", "ck_a", "vss", 5),
        "",
        "* ckb driver",
        "* ckb carries about half of ck's load. The output stage is scaled to it, and the first stage keeps",
        "* ck's gate area on ckb_m with longer channels, so that ckb leaves as late as ck with no trim load.",
        fet("ckb_buf_p", "p", "ckb_a", "ckb_m", "vdd", 3.45, 0.175, note="same area as ck_buf_p, slower for the lighter ckb_a"),
        fet("ckb_buf_n", "n", "ckb_a", "ckb_m", "vss", 3, 0.4, note="same area as ck_buf_n, so the same vt mismatch"),
        fet("ckb_out_p", "p", "ckb", "ckb_a", "vdd", 8.4, note="0.6 of ck_out, set for zero skew at tt"),
        fet("ckb_out_n", "n", "ckb", "ckb_a", "vss", 3),
    ]


def release():
    lines = [
        "",
        "* start-up release",
        "* A power-up state with no tap or no group enabled leaves ck_m floating, and the retime latches,",
        "* clocked by ck itself, then never open. Only in that state are the mux nodes pulled low.",
        "* A static pull-down is no fix, since 7 uA on ck_m already added 26 ps to the mux delay at tt.",
    ]
    for kind in ("en", "gs"):
        chain = ["vdd", f"no_{kind}_a", f"no_{kind}_b", f"no_{kind}_c", f"no_{kind}"]
        lines += [fet(f"no_{kind}_p{k}", "p", chain[k + 1], f"{kind}{k}", chain[k], 0.84,
                      note="series stack, only start-up waits on it" if kind == "en" and k == 0 else "")
                  for k in range(4)]
        lines += [fet(f"no_{kind}_n{k}", "n", f"no_{kind}", f"{kind}{k}", "vss", 0.42) for k in range(4)]
    for side in ("ck", "ckb"):
        for kind in ("en", "gs"):
            note = "on ckb_m too, so that both mux nodes carry the same drain load" if side == "ckb" and kind == "en" else ""
            lines.append(fet(f"{side}_release_{kind}", "n", f"{side}_m", f"no_{kind}", "vss", 0.42, note=note))
    return lines


def clocks():
    return [
        "",
        "* retime clocks",
        *inverter("ck_low", "ck_low", "ck_m", 6, 3, note="eight latch tails; this delay is part of the switch time"),
        *inverter("ck_high", "ck_high", "ck_low", 1.68, 0.84),
        *inverter("sync_low", "sync_low", "ck_high", 1.68, 0.84, note="the synchroniser clocks trail the retime clock for hold margin"),
        *inverter("sync_high", "sync_high", "sync_low", 1.68, 0.84),
        fet("ckb_low_p", "p", "vdd", "ckb_m", "vdd", 6, note="gates of ck_low's size give ckb_m the same load without switching a node"),
        fet("ckb_low_n", "n", "vss", "ckb_m", "vss", 3),
    ]


def reset():
    return [
        "",
        "* reset",
        "* While rst is high both synchroniser stages and the retime latches pass the select straight to",
        "* the enables, so the selector leaves power-up on the select's taps whatever its latches held.",
        *inverter("through_b", "through_b", "rst", note="rst is shared with div4; one small gate on it"),
        *inverter("through", "through", "through_b", 1.68, 0.84, note="24 gates of the bypasses, keepers and latch tails"),
    ]


def synchroniser(bit):
    """A master-slave flop on the select bit, master open while ck is low, with g and g_n out."""
    s = f"s{bit}"
    note = "minimum size, the select is static between steps" if bit == 0 else ""
    return [
        "",
        f"* synchroniser bit {bit}",
        *inverter(f"{s}_in", f"{s}_n", s, note=note),
        fet(f"{s}_mt_n", "n", f"{s}_m", "sync_low", f"{s}_n", 0.42),
        fet(f"{s}_mt_p", "p", f"{s}_m", "sync_high", f"{s}_n", 0.42),
        *inverter(f"{s}_mi", f"{s}_mb", f"{s}_m"),
        *keeper(f"{s}_mf", f"{s}_mb", note="keeper lets go in reset, so the bypass need not overpower it" if bit == 0 else ""),
        fet(f"{s}_mr_n", "n", f"{s}_m", "through", f"{s}_n", 0.42),
        fet(f"{s}_mr_p", "p", f"{s}_m", "through_b", f"{s}_n", 0.42),
        fet(f"{s}_mk_n", "n", f"{s}_m", "sync_high", f"{s}_mf", 0.42),
        fet(f"{s}_mk_p", "p", f"{s}_m", "sync_low", f"{s}_mf", 0.42),
        fet(f"{s}_st_n", "n", f"{s}_s", "sync_high", f"{s}_mb", 0.42),
        fet(f"{s}_st_p", "p", f"{s}_s", "sync_low", f"{s}_mb", 0.42),
        *inverter(f"{s}_si", f"{s}_sb", f"{s}_s"),
        *keeper(f"{s}_sf", f"{s}_sb"),
        fet(f"{s}_sr_n", "n", f"{s}_s", "through", f"{s}_mb", 0.42),
        fet(f"{s}_sr_p", "p", f"{s}_s", "through_b", f"{s}_mb", 0.42),
        fet(f"{s}_sk_n", "n", f"{s}_s", "sync_low", f"{s}_sf", 0.42),
        fet(f"{s}_sk_p", "p", f"{s}_s", "sync_high", f"{s}_sf", 0.42),
        *inverter(f"g{bit}", f"g{bit}", f"{s}_sb"),
        *inverter(f"g{bit}_n", f"g{bit}_n", f"g{bit}"),
    ]


def keeper(name, into, note=""):
    """A minimum inverter that drives name, cut from both rails while rst is high."""
    return [fet(f"{name}_p", "p", name, into, f"{name}_pr", 0.42, note=note),
            fet(f"{name}_pg", "p", f"{name}_pr", "through", "vdd", 0.84),
            fet(f"{name}_n", "n", name, into, f"{name}_nr", 0.42),
            fet(f"{name}_ng", "n", f"{name}_nr", "through_b", "vss", 0.84)]


def decode():
    """One-hot enables: en0..en3 from g0 and g1, gs0..gs3 from g2 and g3, each a NAND and an inverter."""
    lines = ["", "* one-hot decode"]
    for kind, low, high in (("en", 0, 1), ("gs", 2, 3)):
        for k in range(4):
            a = f"g{low}" if k & 1 else f"g{low}_n"
            c = f"g{high}" if k & 2 else f"g{high}_n"
            name = f"{kind}{k}"
            note = "each select line drives one latch input" if name == "en0" else ""
            lines += [fet(f"{name}_da", "n", f"{name}_db", a, f"{name}_dz", 0.84, note=note),
                      fet(f"{name}_dc", "n", f"{name}_dz", c, "vss", 0.84),
                      fet(f"{name}_dp", "p", f"{name}_db", a, "vdd", 0.42),
                      fet(f"{name}_dq", "p", f"{name}_db", c, "vdd", 0.42),
                      *inverter(f"{name}_d", f"{name}_d", f"{name}_db")]
    return lines


def latches():
    """Sense latches that load the decode while ck is low and drive the gates of one level of the tree."""
    lines = ["", "* retime latches, open while ck is low"]
    for kind, width, note in (("en", 4, "eight tap gates in the two selectors"), ("gs", 2, "two group gates")):
        for k in range(4):
            name = f"{kind}{k}"
            first = k == 0
            lines += [
                fet(f"{name}_tail", "n", f"{name}_t", "ck_low", "vss", 3,
                    note="tail and pulls overpower the keepers by about three" if first and kind == "en" else ""),
                fet(f"{name}_hold", "n", f"{name}_t", "through", "vss", 1,
                    note="keeps the latch open in reset" if first and kind == "en" else ""),
                fet(f"{name}_set", "n", f"{name}_r", f"{name}_d", f"{name}_t", 3),
                fet(f"{name}_clr", "n", f"{name}_rb", f"{name}_db", f"{name}_t", 3),
                *inverter(f"{name}_ka", f"{name}_rb", f"{name}_r", 1.5, 0.6),
                *inverter(f"{name}_kb", f"{name}_r", f"{name}_rb", 1.5, 0.6),
                fet(f"{name}_on_p", "p", name, f"{name}_r", "vdd", width, note=note if first else ""),
                fet(f"{name}_on_n", "n", name, f"{name}_r", "vss", width / 2),
                fet(f"{name}_off_p", "p", f"{name}_b", f"{name}_rb", "vdd", width),
                fet(f"{name}_off_n", "n", f"{name}_b", f"{name}_rb", "vss", width / 2),
            ]
    return lines


def netlist():
    lines = [f"* generated by cells/make_phase_mux.py", f".subckt phase_mux {' '.join(PORTS)}"]
    lines += selector("ck") + selector("ckb") + drivers() + release() + clocks() + reset()
    for bit in range(4):
        lines += synchroniser(bit)
    lines += decode() + latches() + [".ends phase_mux"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    args = parser.parse_args()
    args.out.write_text(netlist())


if __name__ == "__main__":
    main()
