#!/usr/bin/env python3
"""Ten neurons on one VREST rail at the seven corners: the default bias from ten_bias.sp, then the
four crosstalk runs of ten_base.sp, each in segments (sugartile.segments). With --cell the neurons sit
on the whole bias cell (../cell_1), whose decks of the same names take the rail's and the replicas' place,
and with --drawn on the drawn cell's schematic (../cell_2) with the neuron as it is now (../cell_2/lif.spice).
Usage: ten.py [--cores 1,2,3] [--cell | --drawn] [--runs busy,alone] [--stop-ms 200] [CORNER ...]"""
import argparse
import os
import shutil
import subprocess
import sys
from bisect import bisect_left
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
SETUPS = {                      # decks, the netlist they include, and the runs' folder
    "rail": (HERE, os.path.join(HERE, "vrest_rail.spice"), os.path.join(HERE, "run", "ten_segments")),
    "cell": (os.path.join(HERE, "..", "cell_1"), os.path.join(HERE, "..", "cell_1", "leak_bias.spice"),
             os.path.join(HERE, "run", "ten_cell")),
    "drawn": (os.path.join(HERE, "..", "cell_1"), os.path.join(HERE, "..", "cell_2", "leak_bias.spice"),
              os.path.join(HERE, "run", "ten_drawn")),
}
NEURONS = {"drawn": os.path.join(HERE, "..", "cell_2", "lif.spice")}   # the others take lif.spice here
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, ROOT)
from sugartile import crosstalk, segments  # noqa: E402
from sugartile.errors import DesignError  # noqa: E402

PDK = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "typical": ("tt", 27, "typ"), "tt_cold": ("tt", 0, "typ"), "tt_hot": ("tt", 85, "typ"),
    "ss_cold": ("ss", 0, "wcs"), "ss_hot": ("ss", 85, "wcs"), "ff_cold": ("ff", 0, "bcs"), "ff_hot": ("ff", 85, "bcs"),
}
START = 1e-3
STOP = 50e-3
SETTLE_S = 30e-3
RUNS = tuple(crosstalk.RUNS)
OPTIONS = "klu abstol=1e-14 reltol=1e-4"
MAX_STEP = 5e-6
MOST_SEGMENTS = 200             # the whole cell stops at most spike edges, a few segments each


def header(title, corner, netlist):
    section, temperature, cap = CORNERS[corner]
    return [f"{title} {corner}", f".lib {PDK}/models/cornerMOSlv.lib mos_{section}",
            f".lib {PDK}/models/cornerCAP.lib cap_{cap}", f".temp {temperature}", ".param vdd=1.2 seed=1",
            f".include {os.path.basename(netlist)}", ".include lif.spice"]


def corner_deck(path, corner, netlist, extra=()):
    with open(path) as handle:
        lines = handle.read().splitlines()
    return "\n".join(header(lines[0], corner, netlist) + list(extra) + lines[1:]) + "\n"


def ngspice(folder, deck, core):
    with open(os.path.join(folder, deck.replace(".sp", ".log")), "w") as log:
        subprocess.run(["taskset", "-c", core, "ngspice", "-b", deck], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, deck.replace(".sp", ".log"))) as handle:
        return handle.read()


def bias(folder, corner, core, setup, keep=False):
    decks, netlist, _ = SETUPS[setup]
    with open(os.path.join(folder, "bias.sp"), "w") as handle:
        handle.write(corner_deck(os.path.join(decks, "ten_bias.sp"), corner, netlist))
    # A rerun of some runs, or of longer ones, keeps the bias and the settled state of the first.
    logged = os.path.join(folder, "bias.log")
    if keep and os.path.exists(logged) and os.path.exists(os.path.join(folder, "settle.ic")):
        with open(logged) as handle:
            log = handle.read()
    else:
        log = ngspice(folder, "bias.sp", core)
    try:
        return crosstalk.bias_values(log)
    except DesignError as error:
        raise DesignError(f"{corner}: {error}") from None


def settle(folder, core):
    """The rail's rest state from a run without inputs. At ss_cold ngspice's operating point fails
    and its transient fallback leaves VREST at about 1 mV, which takes some 20 ms to settle, so every
    corner starts its runs from this state rather than from the operating point."""
    sources = [(f"Iin{index}", "0", f"iin{index}", [(0, 0), (SETTLE_S, 0)]) for index in range(1, 11)]
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()
    _, last = segments.run(base, sources, SETTLE_S, os.path.join(folder, "settle.txt"), ["vrest"],
                           max_step=MAX_STEP, options=OPTIONS, command=("taskset", "-c", core, "ngspice", "-b"))
    with open(os.path.join(folder, "settle.ic"), "w") as handle:
        handle.write("\n".join(last) + "\n")
    with open(os.path.join(folder, "settle.txt")) as handle:
        rows = [[float(word) for word in line.split()] for line in handle.readlines()[1:]]
    time, rail = [row[0] for row in rows], [row[1] for row in rows]
    drift = rail[-1] - rail[bisect_left(time, time[-1] - 5e-3)]
    names, kinds, values = segments.read_raw(os.path.join(folder, "settle_segment.raw"))
    notes = [f"settled VREST = {rail[-1] * 1e3:.3f} mV, moved {drift * 1e3:+.3f} mV in the last 5 ms"]
    if "i(vreplica_drain)" in names:
        replica = -values.row(-1)[names.index("i(vreplica_drain)")]
        notes.append(f"replica current at the settled VREST = {replica * 1e12:.2f} pA")
    return last, notes


def crosstalk_run(folder, corner, name, values, core, start, stop=STOP):
    sources = crosstalk.inputs(name, 10, values["swept_a"], START, stop)
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()
    suffix = "" if stop == STOP else f"_{stop * 1e3:g}ms"
    return segments.run(base, sources, stop, os.path.join(folder, f"{name}{suffix}.txt"), ["vrest", "spike1", "spike2"],
                        max_step=MAX_STEP, options=OPTIONS, command=("taskset", "-c", core, "ngspice", "-b"),
                        start=start, most=MOST_SEGMENTS)[0]


def corner_runs(corner, cores, setup, runs=tuple(RUNS), stop=STOP):
    decks, netlist, top = SETUPS[setup]
    folder = os.path.join(top, corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(PDK, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    shutil.copy(netlist, folder)
    shutil.copy(NEURONS.get(setup, os.path.join(HERE, "lif.spice")), os.path.join(folder, "lif.spice"))
    try:
        values = bias(folder, corner, cores[0], setup, keep=set(runs) != set(RUNS) or stop != STOP)
    except DesignError as error:
        return [f"{corner} bias FAILED: {error}"]
    with open(os.path.join(folder, "base.sp"), "w") as handle:
        handle.write(corner_deck(os.path.join(decks, "ten_base.sp"), corner, netlist,
                                 [f".param vbleak_v={values['vbleak_v']:.9g} vrfr_v={values['vrfr_v']:.9g}"]))
    report = [f"{corner} vbleak_v = {values['vbleak_v']:.6g}", f"{corner} vrfr_v = {values['vrfr_v']:.6g}",
              f"{corner} swept_a = {values['swept_a']:.6g}"]
    if os.path.exists(os.path.join(folder, "settle.ic")) and (set(runs) != set(RUNS) or stop != STOP):
        with open(os.path.join(folder, "settle.ic")) as handle:
            start = handle.read().split("\n")[:-1]
    else:
        try:
            start, notes = settle(folder, cores[0])
        except DesignError as error:
            return report + [f"{corner} settle FAILED: {error}"]
        report += [f"{corner} {note}" for note in notes]
    for name in runs:
        try:
            starts = crosstalk_run(folder, corner, name, values, cores[0], start, stop)
        except DesignError as error:
            report.append(f"{corner} {name} FAILED: {error}")
            continue
        report.append(f"{corner} {name} whole, segments from " + " ".join(f"{start * 1e3:.3f}" for start in starts)
                      + " ms")
    return report


def main():
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", default="1,2,3,4,5,6,7")
    parser.add_argument("--cell", action="store_true", help="the neurons on the whole bias cell")
    parser.add_argument("--drawn", action="store_true", help="the neurons on the drawn cell's schematic")
    parser.add_argument("--runs", default=",".join(RUNS), help="which of the four runs")
    parser.add_argument("--stop-ms", type=float, default=STOP * 1e3,
                        help="length of the runs; other than 50 ms, their files are named NAME_<ms>ms.txt")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args()
    cores = options.cores.split(",")
    with ThreadPoolExecutor(max_workers=len(cores)) as pool:
        setup = "drawn" if options.drawn else "cell" if options.cell else "rail"
        jobs = [pool.submit(corner_runs, corner, [cores[index % len(cores)]], setup,
                            options.runs.split(","), options.stop_ms * 1e-3)
                for index, corner in enumerate(options.corners)]
        for job in jobs:
            print("\n".join(job.result()), flush=True)


if __name__ == "__main__":
    main()
