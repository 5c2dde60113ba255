#!/usr/bin/env python3
"""Writes vrest_rail.spice, whose stacks are runs of identical minimum-length devices."""
import argparse

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def stack(name, top, gate, bottom, count, width):
    nodes = [top] + [f"{name}_{k}" for k in range(1, count)] + [bottom]
    return [f"X{name}{k + 1} {nodes[k]} {gate} {nodes[k + 1]} VSS {NMOS} w={width} l=0.13u ng=1"
            for k in range(count)]


def rail(args):
    lines = [
        "* vrest_rail: flipped voltage follower for the neuron's VREST rail",
        f"* written by gen_rail.py {args.describe}",
        "",
        ".subckt vrest_rail VDD VSS VREST IB IREF",
        "",
        "* CURRENT INPUTS",
        "* The reference pulls IB out of the PMOS diode and sources IREF into the bias stack.",
        f"Xib_diode IB IB VDD VDD {PMOS} w=0.5u l=2u ng=1",
        f"Xib_out top IB VDD VDD {PMOS} w=0.5u l=2u ng=1",
        "",
        "* BIAS STACK",
        "* A run of minimum-length devices sets VB. Against the wide M1 their current density gives",
        "* VREST of about VT*ln(K), and the short channel keeps the halo threshold that longer devices",
        "* lose at ff.",
    ]
    if args.cascode:
        lines.append(f"Xcascode_diode IREF IREF vb VSS {NMOS} w={args.bias_width} l=0.13u ng=1")
        lines += stack("bias", "vb", "vb", "VSS", args.bias_count, args.bias_width)
    else:
        lines += stack("bias", "IREF", "IREF", "VSS", args.bias_count, args.bias_width)
    vb = "vb" if args.cascode else "IREF"
    lines += ["", "* FOLLOWER CORE"]
    if args.cascode:
        lines.append("* The cascode holds M1's drain, whose DIBL otherwise lifts VREST as the sink's gate rises.")
        lines.append(f"Xm1 m1_drain {vb} VREST VSS {NMOS} w={args.m1_width} l=0.13u ng={args.m1_fingers}")
        lines.append(f"Xcascode top IREF m1_drain VSS {NMOS} w={args.cascode_width} l=0.13u ng=1")
    else:
        lines.append(f"Xm1 top {vb} VREST VSS {NMOS} w={args.m1_width} l=0.13u ng={args.m1_fingers}")
    if args.assist_width != "0":
        lines.append("* Pulls the sink's gate into VREST when VREST falls under rest, turning M2 off and lifting VREST at once.")
        lines.append(f"Xassist gate {vb} VREST VSS {NMOS} w={args.assist_width} l=0.13u ng=1")
    for k in range(args.sink_count):
        lines.append(f"Xm2_{k + 1} VREST gate VSS VSS {NMOS} w={args.sink_width} l=0.13u ng=1")
    if args.clamp_width != "0":
        lines.append("* A PMOS from VREST to VSS with its gate on VSS sinks a reset's charge before the loop moves.")
        lines.append(f"Xclamp VSS VSS VREST VDD {PMOS} w={args.clamp_width} l={args.clamp_length} ng=1")
    lines += [
        "",
        "* LEVEL SHIFT",
        "* At ff and 85 C the sink's gate rests near 0.1 V, under VREST, so M1's drain is lifted from it",
        "* by a follower stack. Its pull-down is a copy of the bias stack.",
    ]
    lines += stack("shift", "VDD", "top", "gate", args.shift_count, "0.15u")
    lines += stack("pull", "gate", vb, "VSS", args.bias_count, args.bias_width)
    if args.cap_rest or args.cap_top or args.cap_gate or args.cap_bias or args.cap_ib or args.cap_shift or args.cap_hold:
        lines += ["", "* DECOUPLING"]
    if args.cap_bias:
        lines.append("* M1's gate capacitance couples every jump of VREST into the nanoamp bias nodes, so they are held.")
        lines.append(f"Xc_vb {vb} VSS cap_cmim w={args.cap_bias}u l={args.cap_bias}u")
        if args.cascode:
            lines.append(f"Xc_iref IREF VSS cap_cmim w={args.cap_bias}u l={args.cap_bias}u")
    if args.cap_gate:
        lines.append("* The sink's gate follows VREST through this plate faster than the nanoamp loop can move it.")
        lines.append(f"Xc_gate VREST gate cap_cmim w={args.cap_gate}u l={args.cap_gate}u")
    if args.cap_ib:
        lines.append("* The stand-in drives IB with no capacitance of its own, where the reference's gate line has plenty.")
        lines.append(f"Xc_ib IB VDD cap_cmim w={args.cap_ib}u l={args.cap_ib}u")
    if args.cap_shift:
        lines.append("* Couples a fall of M1's drain into the sink's gate, which the follower cannot pull down.")
        lines.append(f"Xc_shift top gate cap_cmim w={args.cap_shift}u l={args.cap_shift}u")
    if args.cap_rest:
        lines.append(f"Xc_rest VREST VSS cap_cmim w={args.cap_rest}u l={args.cap_rest}u")
    if args.cap_top:
        lines.append(f"Xc_top top VREST cap_cmim w={args.cap_top}u l={args.cap_top}u")
    if args.cap_hold:
        lines.append("* The loop's dominant pole: without it the rail oscillates under a load of microamps.")
        lines.append(f"Xc_hold top VSS cap_cmim w={args.cap_hold}u l={args.cap_hold}u")
    lines += [".ends vrest_rail", ""]
    return "\n".join(lines)


parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--bias-count", type=int, default=16)
parser.add_argument("--bias-width", default="0.5u")
parser.add_argument("--m1-width", default="10u")
parser.add_argument("--m1-fingers", type=int, default=3)
parser.add_argument("--cascode", action="store_true")
parser.add_argument("--cascode-width", default="1u")
parser.add_argument("--assist-width", default="0", help="width of the device from the sink's gate to VREST")
parser.add_argument("--clamp-width", default="0", help="width of the PMOS clamp from VREST to VSS")
parser.add_argument("--clamp-length", default="1u")
parser.add_argument("--sink-count", type=int, default=1)
parser.add_argument("--sink-width", default="0.15u")
parser.add_argument("--shift-count", type=int, default=4)
parser.add_argument("--cap-rest", type=float, default=0, help="side of the plate from VREST to VSS, um")
parser.add_argument("--cap-top", type=float, default=0, help="side of the plate from M1's drain to VREST, um")
parser.add_argument("--cap-gate", type=float, default=0, help="side of the plate from VREST to the sink's gate, um")
parser.add_argument("--cap-bias", type=float, default=0, help="side of each plate on the bias nodes, um")
parser.add_argument("--cap-ib", type=float, default=0, help="side of the plate from IB to VDD, um")
parser.add_argument("--cap-shift", type=float, default=0, help="side of the plate across the level shift, um")
parser.add_argument("--cap-hold", type=float, default=0, help="side of the plate from M1's drain to VSS, um")
parser.add_argument("--output", default="vrest_rail.spice")
args = parser.parse_args()
options = {k: v for k, v in vars(args).items() if k != "output"}
args.describe = " ".join(f"--{k.replace('_', '-')}={v}" for k, v in options.items() if v not in (False, 0, "0"))
open(args.output, "w").write(rail(args))
