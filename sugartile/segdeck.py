"""A transient bench deck run in segments (sugartile.segments) and measured by its own control lines.

A deck has its circuit before .control, its input sources as PWL with numbers, and one tran line in
its control section. The tran is run in segments; the joined waveforms of the nodes that the control
lines name are written as a raw file, and a second ngspice run loads that file and runs the control
lines without their analyses (op, dc, tran, ac), then quits with 0 unless a line has quit first."""
import array
import os
import re
import sys

from .errors import DesignError

ANALYSES = ("op", "dc", "tran", "ac", "noise", "pz", "sens", "disto", "pss")
SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3),
            ("g", 1e9), ("t", 1e12))
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
NODE = re.compile(r"\bv\(([^()\s,]+)\)", re.IGNORECASE)
# The kit's compiled models that the MOS devices need, loaded by every run of a bench's folder.
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")


# BENCH FOLDERS
def spiceinit(folder, pdk_root=None):
    """Writes the folder's .spiceinit: one thread, and the kit's compiled models."""
    root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    path = os.path.join(folder, ".spiceinit")
    with open(path, "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.write("".join(f"osdi {os.path.join(kit, name)}.osdi\n" for name in OSDI))
    return path


def with_cells(text, header, netlist, extra=()):
    """A deck with the corner's header and the cells' netlist included after its title, then extra lines."""
    lines = text.splitlines()
    if not lines:
        raise DesignError("an empty deck has no title")
    return "\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + list(extra) + lines[1:]) + "\n"


def number(word):
    """A SPICE number with its scale suffix (10u, 1n, 60m, 1e-9)."""
    match = NUMBER.match(word.strip())
    if not match:
        raise DesignError(f"{word!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    if suffix and suffix not in ("s", "v", "a"):
        raise DesignError(f"{word!r} has an unknown scale")
    return value


def source(line):
    """(name, plus, minus, points) of a V or I source line with a PWL of numbers."""
    match = re.match(r"^(\S+)\s+(\S+)\s+(\S+)\s+(?:dc\s+\S+\s+)?pwl\s*\(([^)]*)\)\s*$", line.strip(), re.IGNORECASE)
    if not match or match.group(1)[0].upper() not in "VI":
        raise DesignError(f"not a source with a PWL: {line!r}")
    words = match.group(4).split()
    if len(words) < 2 or len(words) % 2:
        raise DesignError(f"a PWL needs pairs of time and level: {line!r}")
    values = [number(word) for word in words]
    return match.group(1), match.group(2), match.group(3), list(zip(values[::2], values[1::2]))


def split(text):
    """The deck's base circuit (without its PWL sources), the sources, the tran's step, stop and step
    limit, the control lines without analyses, and the nodes that they name."""
    lines = text.rstrip().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DesignError("the deck needs one .control section")
    circuit, control = lines[:starts[0]], lines[starts[0] + 1:ends[0]]
    sources, base = [], []
    for index, line in enumerate(circuit):
        if index > 0 and line[:1].upper() in "VI" and "pwl" in line.lower():
            sources.append(source(line))
        else:
            base.append(line)
    trans = [line.split() for line in control if line.split()[:1] == ["tran"]]
    if len(trans) != 1:
        raise DesignError(f"the control section holds {len(trans)} tran lines, not one")
    words = trans[0]
    if len(words) != 5 or number(words[3]) != 0:
        raise DesignError(f"the tran line must give step, stop, a start of 0 and a step limit: {' '.join(words)}")
    step, stop, limit = number(words[1]), number(words[2]), number(words[4])
    kept = [line for line in control if line.split()[:1] and line.split()[0].lower() not in ANALYSES]
    if any("i(" in line.lower() or "@" in line for line in kept):
        raise DesignError("the control lines read a current or a device, which the joined file does not hold")
    nodes = []
    for line in kept:
        for node in NODE.findall(line):
            if node.lower() not in nodes:
                nodes.append(node.lower())
    if not nodes:
        raise DesignError("the control lines name no node")
    return "\n".join(base + [".end"]) + "\n", sources, (step, stop, limit), kept, nodes


def read_table(path):
    """Names and rows of a segments output file (time and v(node) columns)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error}") from error
    if not lines:
        raise DesignError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DesignError(f"{path}: unparsed line {line!r}") from None
        if len(row) != len(names):
            raise DesignError(f"{path}: a line of {len(row)} values under {len(names)} names")
        rows.append(row)
    if not rows or names[0] != "time":
        raise DesignError(f"{path} holds no points or does not start with time")
    return names, rows


def write_raw(path, names, rows):
    """A binary raw file of a transient, which ngspice's load reads: time first, then voltages."""
    header = ["Title: joined segments", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for index, name in enumerate(names):
        header.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    header.append("Binary:")
    values = array.array("d", [value for row in rows for value in row])
    if sys.byteorder != "little":
        values.byteswap()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(values.tobytes())


def measure_deck(title, raw, kept):
    """The deck that loads the joined file and runs the control lines, quitting with 0 at their end."""
    return "\n".join([f"{title} (measured on joined segments)", ".control", f"load {raw}"] + kept
                     + ["quit 0", ".endc", ".end", ""])
