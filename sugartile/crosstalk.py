"""Crosstalk between neurons that share one VREST rail, read from the waveforms of the ten-neuron bench."""
import argparse
import math
import os
import re
import sys

from .errors import DesignError

# RUNS
# Each file holds time, v(vrest), the neuron under test's SPIKE and one busy neighbour's SPIKE.
RUNS = {
    "idle": "the neuron without input, nine neighbours at 5 nA",
    "near": "the neuron at 0.9 times its rheobase, nine neighbours at 5 nA",
    "busy": "the neuron at 1 nA, nine neighbours at 5 nA",
    "alone": "the neuron at 1 nA, neighbours without input",
}
COLUMNS = ("time", "v(vrest)", "v(spike1)", "v(spike2)")
LEAST_NEIGHBOUR_SPIKES = 5
LEAST_RATE_SPIKES = 3
BUSY_A = 5e-9
RATE_A = 1e-9


# INPUTS
def printed(log, names, what):
    """The values that a run printed as "name = number", each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if len(found) != 1:
            raise DesignError(f"{what} printed {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise DesignError(f"{what} printed {name} = {found[0]}") from None
    return values


def bias_values(log):
    """VBLEAK, VRFR and neuron 1's DC onset, each printed once by the bias run."""
    return printed(log, ("vbleak_v", "vrfr_v", "swept_a"), "the bias run")


def inputs(run, count, swept_a, start_s, stop_s):
    """PWL input sources of one run for sugartile.segments: neuron 1 and its count - 1 neighbours,
    stepped at start_s from 0 to their levels."""
    if run not in RUNS:
        raise DesignError(f"no run named {run}")
    level = {"idle": 0.0, "near": 0.9 * swept_a, "busy": RATE_A, "alone": RATE_A}[run]
    neighbour = 0.0 if run == "alone" else BUSY_A
    levels = [level] + [neighbour] * (count - 1)
    return [(f"Iin{index}", "0", f"iin{index}", [(0, 0), (start_s, 0), (start_s + 1e-6, amps), (stop_s, amps)])
            for index, amps in enumerate(levels, start=1)]


def read_run(path, stop_s):
    """Columns of one wrdata file as lists, checked for a header, numbers, rising time and a full run."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DesignError(f"cannot read {path}: {error}") from error
    if not lines or tuple(word.lower() for word in lines[0]) != COLUMNS:
        raise DesignError(f"{path} does not start with the header {' '.join(COLUMNS)}")
    columns = [[] for _ in COLUMNS]
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise DesignError(f"{path} line {number}: {len(words)} values, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DesignError(f"{path} line {number}: unparsed {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DesignError(f"{path} line {number}: a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise DesignError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DesignError(f"{path}: time does not rise at every point")
    if time[0] != 0 or time[-1] < stop_s * (1 - 1e-6):
        raise DesignError(f"{path} runs from {time[0]:g} s to {time[-1]:g} s, not from 0 to {stop_s:g} s")
    return columns


def rising_edges(time, voltage, level):
    """Times at which the voltage rises through the level, interpolated."""
    edges = []
    for index in range(1, len(time)):
        before, after = voltage[index - 1], voltage[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            edges.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return edges


def rate_hz(edges, run):
    """Mean rate from the first to the last edge."""
    if len(edges) < LEAST_RATE_SPIKES:
        raise DesignError(f"the {run} run gives {len(edges)} spikes of the neuron at 1 nA, too few for a rate")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def excursion(time, rail, start_s):
    """The rail's level at the start of the run, and its largest rise and largest dip from it after start_s."""
    level = rail[0]
    after = [value for moment, value in zip(time, rail) if moment >= start_s]
    return level, max(after) - level, level - min(after)


def measure_each(folder, stop_s, start_s, vdd):
    """Every figure whose runs are whole, and what kept the others from being measured.

    A run that cannot be read, ends early or has a neighbour that misbehaves gives no figure that
    needs it; the other figures still come from their own runs."""
    half = vdd / 2
    runs, problems = {}, []
    for name in RUNS:
        try:
            time, rail, spike, neighbour = read_run(os.path.join(folder, f"{name}.txt"), stop_s)
            edges = rising_edges(time, spike, half)
            neighbours = rising_edges(time, neighbour, half)
            if name != "alone" and len(neighbours) < LEAST_NEIGHBOUR_SPIKES:
                raise DesignError(f"in the {name} run the busy neighbour fired {len(neighbours)} times, fewer "
                                  f"than {LEAST_NEIGHBOUR_SPIKES}, so the run says nothing about crosstalk")
            if name == "alone" and neighbours:
                raise DesignError(f"in the alone run the neighbour without input fired {len(neighbours)} times")
        except DesignError as error:
            problems.append(str(error))
            continue
        runs[name] = (time, rail, edges, neighbours)

    figures = {}
    busy = [name for name in RUNS if name != "alone"]
    if "alone" in runs:
        figures["vrest_dc_mv"] = runs["alone"][1][0] * 1e3
    if all(name in runs for name in busy):
        levels = {name: excursion(runs[name][0], runs[name][1], start_s) for name in busy}
        figures["rise_mv"] = max(levels[name][1] for name in busy) * 1e3
        figures["dip_mv"] = max(levels[name][2] for name in busy) * 1e3
        figures["excursion_mv"] = max(figures["rise_mv"], figures["dip_mv"])
        figures["neighbour_spikes"] = min(len(runs[name][3]) for name in busy)
    else:
        problems.append("the rail's excursion needs all three runs with busy neighbours")
    if "idle" in runs:
        figures["idle_spikes"] = len(runs["idle"][2])
    if "near" in runs:
        figures["near_spikes"] = len(runs["near"][2])
    if "busy" in runs and "alone" in runs:
        try:
            busy_hz, alone_hz = rate_hz(runs["busy"][2], "busy"), rate_hz(runs["alone"][2], "alone")
        except DesignError as error:
            problems.append(str(error))
        else:
            figures["rate_busy_hz"] = busy_hz
            figures["rate_alone_hz"] = alone_hz
            figures["rate_shift_pct"] = abs(busy_hz / alone_hz - 1) * 100
    return figures, problems


def measure(folder, stop_s, start_s, vdd):
    """Figures of the four runs in the folder, or the first reason that one of them is missing."""
    figures, problems = measure_each(folder, stop_s, start_s, vdd)
    if problems:
        raise DesignError(problems[0])
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugartile.crosstalk")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--stop", type=float, required=True, help="end of every run, s")
    parser.add_argument("--start", type=float, required=True, help="when the inputs step, s")
    parser.add_argument("--vdd", type=float, default=1.2)
    options = parser.parse_args(arguments)
    figures, problems = measure_each(options.folder, options.stop, options.start, options.vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"crosstalk: {problem}")
    # A figure that is missing leaves its row unmeasured, and a run that gave none fails outright.
    return 0 if figures else 2


if __name__ == "__main__":
    sys.exit(main())
