#!/usr/bin/env python3
"""Writes a leak_bias_core subcircuit from a variant's sizes, every device a single finger."""
import re

N = "sg13_lv_nmos"
P = "sg13_lv_pmos"

BASE = dict(
    pa=24,            # 0.3 um fingers of XPA
    k=4,              # XPB over XPA
    n=2, m=6,         # triode and gate stack counts
    ws=0.15, ls=10,   # stack device
    wg=None,          # gate stack width, defaults to ws
    wn=0.15, ln=0.13,  # mirror unit
    ns=1,             # devices in series per mirror unit
    nb=1, na=1, nc=1,  # mirror units of the diode, the XPA feed and the gate stack feed
    wc=0.15, lc=0.13,  # cascodes
    rep=1, sf=3, sense=2,  # copy fingers
    copies=6,         # VRFR and VADP stack length
    sink=0,           # series W 0.15 L 10 devices of a sink on gv, 0 for the XPF-fed short mirror
    xpx=(1, 1),       # replica feed: parallel strings, devices per string
    still=(),         # name patterns held without mismatch (mm_ok=0)
)


def subckt(**changes):
    p = dict(BASE, **changes)
    wg = p["wg"] or p["ws"]
    lines = []
    add = lines.append

    def device(name, d, g, s, b, kind, w, l):
        still = " mm_ok=0" if any(re.fullmatch(pattern, name) for pattern in p["still"]) else ""
        add(f"{name} {d} {g} {s} {b} {kind} w={w:.4g}u l={l:.4g}u ng=1{still}")

    def fingers(name, count, d, g, s, b, kind, w, l):
        for index in range(1, count + 1):
            device(f"{name}_{index}" if count > 1 else name, d, g, s, b, kind, w, l)

    def stack(name, count, d, g, top, kind, w, l, node):
        for index in range(1, count + 1):
            bottom = d if index == count else f"{node}{index}"
            device(f"{name}{index}", bottom, g, top, "VDD", kind, w, l)
            top = bottom

    add(".subckt leak_bias_core VDD VSS VREST VBLEAK VRFR VADP")
    add("")
    add("* PMOS MIRROR AND CURRENT-SETTING PAIR")
    fingers("XPA", p["pa"], "vp", "vp", "VDD", "VDD", P, 0.3, 2)
    fingers("XPB", p["pa"] * p["k"], "d2", "vp", "s", "VDD", P, 0.3, 2)
    add("")
    add("* TRIODE STACK AND ITS GATE STACK")
    stack("XPR", p["n"], "s", "gr", "VDD", P, p["ws"], p["ls"], "r")
    stack("XPG", p["m"], "gr", "gr", "VDD", P, wg, p["ls"], "q")
    add("")
    add("* CASCODED NMOS MIRROR")
    def mirror(name, count, d):
        for unit in range(1, count + 1):
            base = f"{name}_{unit}" if count > 1 else name
            top = d
            for index in range(1, p["ns"] + 1):
                bottom = "VSS" if index == p["ns"] else f"{d}_{unit}_{index}"
                device(f"{base}{'_s' + str(index) if p['ns'] > 1 else ''}", top, "gv", bottom, "VSS", N,
                       p["wn"], p["ln"])
                top = bottom

    mirror("XNB", p["nb"], "gv")
    device("XNB2", "d2", "d2", "gv", "VSS", N, p["wc"], p["lc"])
    mirror("XNA", p["na"], "a1")
    device("XNA2", "vp", "d2", "a1", "VSS", N, p["wc"], p["lc"])
    mirror("XNC", p["nc"], "c1")
    device("XNC2", "gr", "d2", "c1", "VSS", N, p["wc"], p["lc"])
    add("")
    add("* START-UP")
    device("XPS", "d2", "h", "vp", "VDD", P, 0.15, 10)
    fingers("XPH", p["sense"], "h", "vp", "VDD", "VDD", P, 0.3, 2)
    device("XNH", "h", "VSS", "VSS", "VSS", N, 0.15, 0.13)
    add("XCH h VSS cap_cmim w=5u l=5u")
    add("")
    add("* VBLEAK LOOP")
    strings, series = p["xpx"]
    for string in range(1, strings + 1):
        top = "VDD"
        for index in range(1, series + 1):
            bottom = "x" if index == series else f"x{string}_{index}"
            name = "XPX" + (f"_{string}" if strings > 1 else "") + (f"_s{index}" if series > 1 else "")
            device(name, bottom, "vp", top, "VDD", P, 0.3, 2)
            top = bottom
    device("XNK", "x", "y", "z", "VSS", N, 0.5, 2)
    device("XNR", "z", "VBLEAK", "VREST", "VSS", N, 0.5, 2)
    device("XNF", "VDD", "x", "y", "VSS", N, 0.5, 2)
    device("XPT", "VBLEAK", "VBLEAK", "y", "VDD", P, 0.15, 10)
    if p["sink"]:
        top = "VBLEAK"
        for index in range(1, p["sink"] + 1):
            bottom = "VSS" if index == p["sink"] else f"k{index}"
            device(f"XNS{index}", top, "gv", bottom, "VSS", N, 0.15, 10)
            top = bottom
    else:
        fingers("XPF", p["sf"], "sd", "vp", "VDD", "VDD", P, 0.3, 2)
        device("XND", "sd", "sd", "VSS", "VSS", N, 0.15, 0.13)
        device("XNS1", "VBLEAK", "sd", "VSS", "VSS", N, 0.15, 0.13)
    add("")
    add("* DISCHARGE BIAS COPIES")
    stack("XPRF", p["copies"], "VRFR", "vp", "VDD", P, 0.3, 10, "rf")
    device("XNRF", "VRFR", "VRFR", "VSS", "VSS", N, 0.15, 0.13)
    stack("XPAD", p["copies"], "VADP", "vp", "VDD", P, 0.3, 10, "ad")
    device("XNAD", "VADP", "VADP", "VSS", "VSS", N, 0.15, 0.13)
    add("")
    add(".ends leak_bias_core")
    return "\n".join(lines) + "\n"
