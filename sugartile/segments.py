"""A long transient run in segments, each started from a state that the one before accepted.

ngspice 45 ends some runs of neurons that share a VREST rail at a spike edge: once a Newton
iterate holds NaN, every retry of the OSDI devices starts from it (doc/leak_bias/vrest_5/report.md).
A segment that ends early is cut a little before its last accepted point, and the next segment
holds every node voltage of that point with .ic while the operating point settles the devices'
own internal nodes."""
import array
import bisect
import math
import os
import subprocess
import sys

from .errors import DesignError

BACK_S = 20e-6                  # cut before the last accepted point
STEP_CUT = 5                    # step limit divided by this at each stop near the last one
MOST_CUTS = 3
PAST_S = 0.5e-3                 # how far a segment with a shorter step limit runs past the stop
MOST_SEGMENTS = 40


# RAW FILES
class Table:
    """Points by variables, stored flat."""

    def __init__(self, data, count):
        self.data, self.count = data, count

    def __len__(self):
        return len(self.data) // self.count

    def row(self, index):
        if index < 0:
            index += len(self)
        return list(self.data[index * self.count:(index + 1) * self.count])

    def column(self, index):
        return list(self.data[index::self.count])

    def head(self, rows):
        return Table(self.data[:rows * self.count], self.count)


def read_raw(path, timed=True):
    """Names, kinds and a Table of the values of an ngspice binary raw file of real data, a transient's
    (timed, time first) or an operating point's. A node voltage is named by its node, without the v( )."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error}") from error
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DesignError(f"{path} has no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names, kinds = [], []
    for index, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            for entry in header[index + 1:]:
                words = entry.split()
                if len(words) < 3:
                    raise DesignError(f"{path}: unparsed variable line {entry!r}")
                name = words[1]
                if words[2] == "voltage" and name.lower().startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
                kinds.append(words[2])
            break
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise DesignError(f"{path} does not give its numbers of variables and points") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise DesignError(f"{path} does not hold real data")
    if len(names) != count or not names or (names[0] == "time") != timed:
        first = "starting with time" if timed else "without time"
        raise DesignError(f"{path} lists {len(names)} variables, not {count} {first}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise DesignError(f"{path} holds {len(body)} bytes, fewer than {points} points need")
    values = array.array("d")
    values.frombytes(body[:points * count * 8])
    if sys.byteorder != "little":
        values.byteswap()
    return names, kinds, Table(values, count)


def operating_point(path):
    """.ic lines that hold every node voltage of an operating point's raw file."""
    names, kinds, values = read_raw(path, timed=False)
    if len(values) != 1:
        raise DesignError(f"{path} holds {len(values)} points, not one operating point")
    return ic_lines(names, kinds, values.row(0))


# SEGMENT PLANNING
def shifted_pwl(points, offset):
    """PWL points of a source seen from a segment that starts at offset, beginning at its own 0."""
    if not points or points[0][0] != 0:
        raise DesignError("a source's points must start at time 0")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise DesignError("a source's times must rise")
    value = points[-1][1]
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= offset <= end:
            value = first + (second - first) * (offset - start) / (end - start)
            break
    return [(0.0, value)] + [(time - offset, level) for time, level in points if time > offset]


def cut_point(starts, times, target):
    """The segment and point at which to start again: the last accepted point at or before target
    that lies after the start of its segment. starts are the segments' start times, times their
    accepted times from their own 0, each already ending where the next segment began."""
    for segment in range(len(times) - 1, -1, -1):
        index = bisect.bisect_right(times[segment], target - starts[segment]) - 1
        if index >= 1:
            return segment, index
    raise DesignError(f"no accepted point after a segment's start lies before {target:g} s")


def ic_lines(names, kinds, row):
    """.ic lines for every node voltage of a row, leaving out devices' internal nodes."""
    lines = []
    for name, kind, value in zip(names, kinds, row):
        if name == "time" or kind != "voltage" or "#" in name:
            continue
        if not math.isfinite(value):
            raise DesignError(f"node {name} is not finite at the cut")
        lines.append(f".ic v({name})={value:.12g}")
    if not lines:
        raise DesignError("no node voltage to start the next segment from")
    return lines


# DECKS
def segment_deck(base, sources, offset, span, step, max_step, options, ics, raw, until=None):
    """A deck for one segment: the base circuit, the shifted sources, the held nodes and the run,
    which stops once the node of until rises past its level."""
    lines = [line for line in base.rstrip().splitlines() if line.strip().lower() != ".end"]
    for name, plus, minus, points in sources:
        pairs = " ".join(f"{time:.12g} {level:.12g}" for time, level in shifted_pwl(points, offset))
        lines.append(f"{name} {plus} {minus} pwl({pairs})")
    lines += ics
    lines += [f".option {options}", ".control", "set filetype=binary", "save all"]
    if until is not None:
        lines.append(f"stop when v({until[0]}) > {until[1]:.12g}")
    lines += [f"tran {step:g} {span:.12g} 0 {max_step:g}", f"write {raw}", ".endc", ".end", ""]
    return "\n".join(lines)


def run(base, sources, stop_s, output, keep, step=0.5e-6, max_step=5e-6, options="klu",
        command=("ngspice", "-b"), most=MOST_SEGMENTS, start=(), until=None):
    """Runs the base deck to stop_s in segments and writes time and the kept node voltages to the
    output file in wrdata's layout. The first segment holds the .ic lines of start, if any. A segment
    after a stop close to the last one runs with a shorter step limit to a little past it. With until,
    (a kept node, a level), the run ends once that node rises past the level. Returns the start of
    every segment kept, in seconds, and the .ic lines of the run's last point."""
    if until is not None and until[0] not in keep:
        raise DesignError(f"the node {until[0]} that ends the run must be kept")
    # Every file of a run is named after its output, so runs can share the folder of the includes.
    folder = os.path.dirname(os.path.abspath(output))
    stem = os.path.splitext(os.path.basename(output))[0]
    deck, raw, log_path = (os.path.join(folder, f"{stem}_segment{end}") for end in (".sp", ".raw", ".log"))
    offset, ics, cuts, failed_at = 0.0, list(start), 0, None
    starts, tables, runs = [], [], 0
    whole = False
    while runs < most:
        runs += 1
        end_s = stop_s if cuts == 0 else min(stop_s, failed_at + PAST_S)
        span = end_s - offset
        with open(deck, "w") as handle:
            handle.write(segment_deck(base, sources, offset, span, step, max_step / STEP_CUT ** cuts, options,
                                      ics, os.path.basename(raw), until))
        if os.path.exists(raw):
            os.remove(raw)
        with open(log_path, "a") as log:
            log.write(f"== segment from {offset:.9g} s\n")
            log.flush()
            subprocess.run(list(command) + [os.path.basename(deck)], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, check=False)
        names, kinds, values = read_raw(raw)
        missing = [name for name in keep if name not in names]
        if missing:
            raise DesignError(f"the segment's raw file lacks {', '.join(missing)}")
        starts.append(offset)
        tables.append(values)
        time = values.column(0)
        if until is not None and max(values.column(names.index(until[0]))) > until[1]:
            whole = True
            break
        if time[-1] >= span * (1 - 1e-9):
            if end_s >= stop_s:
                whole = True
                break
            ics = ic_lines(names, kinds, values.row(-1))
            offset = offset + time[-1]
            tables[-1] = values.head(len(values) - 1)
            cuts = 0
            continue

        # A stop close to the last one is the same hard point, which a shorter step limit can pass.
        end = offset + time[-1]
        cuts = min(cuts + 1, MOST_CUTS) if failed_at is not None and end <= failed_at + 2 * BACK_S else 0
        failed_at = end
        segment, index = cut_point(starts, [table.column(0) for table in tables], end - BACK_S)
        del starts[segment + 1:], tables[segment + 1:]
        cut = tables[segment].row(index)
        ics = ic_lines(names, kinds, cut)
        offset = starts[segment] + cut[0]
        tables[segment] = tables[segment].head(index)

    columns = [names.index(name) for name in keep]
    with open(output, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" for name in keep]) + "\n")
        for start, values in zip(starts, tables):
            for index in range(len(values)):
                row = values.row(index)
                handle.write(" ".join(f"{value:.12e}" for value in [row[0] + start] + [row[column] for column in columns])
                             + "\n")
    if not whole:
        raise DesignError(f"{runs} segments reached only {failed_at:g} s of {stop_s:g} s")
    return starts, ic_lines(names, kinds, tables[-1].row(-1))

