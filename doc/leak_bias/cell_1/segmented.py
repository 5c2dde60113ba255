#!/usr/bin/env python3
"""The rheobase confirmations and the refractory hold of the revised neuron biased by the cell, with
every transient run in segments (sugartile.segments), since single runs stop at spike edges.
Usage: segmented.py [--cores 1,2,3] [CORNER ...]
       segmented.py --probe 250,300,350 --cores 1,2,3 CORNER   (spikes in 250 ms at each input in pA)"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(HERE))))
from sugartile import crosstalk, segments  # noqa: E402
from sugartile.errors import DesignError  # noqa: E402

PDK = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "typical": ("tt", 27, "typ"), "tt_cold": ("tt", 0, "typ"), "tt_hot": ("tt", 85, "typ"),
    "ss_cold": ("ss", 0, "wcs"), "ss_hot": ("ss", 85, "wcs"), "ff_cold": ("ff", 0, "bcs"), "ff_hot": ("ff", 85, "bcs"),
}
OPTIONS = "klu abstol=1e-14 reltol=1e-4"
# At ss_cold every point of the sweep falls back to a transient operating point, some seconds each,
# so its sweep ends at 0.6 nA rather than 2 nA.
SWEEP_TOP = {"ss_cold": 0.6e-9}
SETTLE_S = 30e-3
CONFIRM_S = 250e-3
CONFIRM_STEP = 20e-6
HOLD_S = 8e-3
HOLD_STEP = 1e-6
HOLD_START = 100e-6
HOLD_NA = 10e-9
CIRCUIT = ["Vdd vdd 0 {vdd}", "xbias vdd 0 vrest vbleak vrfr leak_bias",
           "xdut vdd 0 vrest vbleak vrfr 0 iin spike lif"]
SWEEP = [".option method=gear", ".control", "op", "print v(vrest) v(vbleak) v(vrfr)",
         "let threshold = vecmax(v(vdd))/10", "set threshold = $&threshold", "dc iin 0 SWEEP_TOP 2p",
         "let gain_part = deriv(v(spike))/deriv(v(iin))/11", "let spike_part = v(spike)/$threshold",
         "let onset = gain_part + (spike_part - gain_part)*(spike_part gt gain_part)",
         "meas dc swept_a when onset=1 rise=1", ".endc", ".end"]


def header(title, corner):
    section, temperature, cap = CORNERS[corner]
    return [f"{title} {corner}", f".lib {PDK}/models/cornerMOSlv.lib mos_{section}",
            f".lib {PDK}/models/cornerCAP.lib cap_{cap}", f".temp {temperature}", ".param vdd=1.2 seed=1",
            ".include leak_bias.spice", ".include lif.spice"]


def read_columns(path):
    with open(path) as handle:
        rows = [[float(word) for word in line.split()] for line in handle.readlines()[1:]]
    return [list(column) for column in zip(*rows)]


def settle(folder, base, command):
    _, start = segments.run(base, [("Iin", "0", "iin", [(0, 0), (SETTLE_S, 0)])], SETTLE_S,
                            os.path.join(folder, "settle.txt"), ["vrest"], max_step=CONFIRM_STEP,
                            options=OPTIONS, command=command)
    with open(os.path.join(folder, "settle.ic"), "w") as handle:
        handle.write("\n".join(start) + "\n")
    return start


def probe(corner, inputs_pa, cores):
    """Spikes within 250 ms at each input, from the settled state of an earlier run at the corner."""
    folder = os.path.join(HERE, "run", "segmented", corner)
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()
    if os.path.exists(os.path.join(folder, "settle.ic")):
        with open(os.path.join(folder, "settle.ic")) as handle:
            start = handle.read().split("\n")[:-1]
    else:
        start = settle(folder, base, ("taskset", "-c", cores[0], "ngspice", "-b"))

    def one(index):
        level = inputs_pa[index] * 1e-12
        name = f"probe_{inputs_pa[index]:g}pa"
        try:
            parts = segments.run(base, [("Iin", "0", "iin", [(0, 0), (1e-6, 0), (2e-6, level), (CONFIRM_S, level)])],
                                 CONFIRM_S, os.path.join(folder, f"{name}.txt"), ["spike"], max_step=CONFIRM_STEP,
                                 options=OPTIONS, start=start,
                                 command=("taskset", "-c", cores[index % len(cores)], "ngspice", "-b"))[0]
        except DesignError as error:
            return f"{corner} {name} FAILED: {error}"
        time, spike = read_columns(os.path.join(folder, f"{name}.txt"))
        edges = crosstalk.rising_edges(time, spike, 0.6)
        first = f"{edges[0] * 1e3:.2f}" if edges else "none"
        return f"{corner} {name}: {len(edges)} spikes, first at {first} ms ({len(parts)} segments)"

    with ThreadPoolExecutor(max_workers=len(cores)) as pool:
        return list(pool.map(one, range(len(inputs_pa))))


def corner_runs(corner, core):
    folder = os.path.join(HERE, "run", "segmented", corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(PDK, ".spiceinit"), os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write("set num_threads=1\n")
    shutil.copy(os.path.join(HERE, "leak_bias.spice"), folder)
    shutil.copy(os.path.join(HERE, "..", "vrest_5", "lif.spice"), folder)
    command = ("taskset", "-c", core, "ngspice", "-b")
    report = []

    # DC ONSET
    with open(os.path.join(folder, "sweep.sp"), "w") as handle:
        sweep = [line.replace("SWEEP_TOP", f"{SWEEP_TOP.get(corner, 2e-9):g}") for line in SWEEP]
        handle.write("\n".join(header("sweep", corner) + CIRCUIT + ["Iin 0 iin dc 0"] + sweep) + "\n")
    with open(os.path.join(folder, "sweep.log"), "w") as log:
        subprocess.run(list(command) + ["sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(os.path.join(folder, "sweep.log")) as handle:
        found = re.search(r"^swept_a\s*=\s*(\S+)", handle.read(), re.MULTILINE)
    if not found:
        return [f"{corner} FAILED: the DC sweep gave no onset"]
    swept = float(found.group(1))
    report.append(f"{corner} swept_pa = {swept * 1e12:.2f}")
    with open(os.path.join(folder, "base.sp"), "w") as handle:
        handle.write("\n".join(header("segmented", corner) + CIRCUIT + [".end"]) + "\n")
    with open(os.path.join(folder, "base.sp")) as handle:
        base = handle.read()

    # SETTLED START
    try:
        start = settle(folder, base, command)
    except DesignError as error:
        return report + [f"{corner} settle FAILED: {error}"]

    # CONFIRMATIONS
    half = 0.6
    for name, factor in (("below", 0.9), ("above", 1.1)):
        level = factor * swept
        try:
            parts = segments.run(base, [("Iin", "0", "iin", [(0, 0), (1e-6, 0), (2e-6, level), (CONFIRM_S, level)])],
                                 CONFIRM_S, os.path.join(folder, f"{name}.txt"), ["spike"], max_step=CONFIRM_STEP,
                                 options=OPTIONS, command=command, start=start)[0]
        except DesignError as error:
            report.append(f"{corner} {name} FAILED: {error}")
            continue
        time, spike = read_columns(os.path.join(folder, f"{name}.txt"))
        edges = crosstalk.rising_edges(time, spike, half)
        first = f"{edges[0] * 1e3:.2f}" if edges else "none"
        report.append(f"{corner} {name}_spikes = {len(edges)}")
        report.append(f"{corner} {name}_first_ms = {first}  ({len(parts)} segments)")

    # REFRACTORY HOLD
    try:
        parts = segments.run(base, [("Iin", "0", "iin", [(0, 0), (HOLD_START, 0), (HOLD_START + 1e-6, HOLD_NA),
                                                         (HOLD_S, HOLD_NA)])],
                             HOLD_S, os.path.join(folder, "hold.txt"), ["spike"], max_step=HOLD_STEP,
                             options=OPTIONS, command=command, start=start)[0]
    except DesignError as error:
        return report + [f"{corner} hold FAILED: {error}"]
    time, spike = read_columns(os.path.join(folder, "hold.txt"))
    edges = crosstalk.rising_edges(time, spike, half)
    if len(edges) < 2:
        return report + [f"{corner} hold FAILED: {len(edges)} spikes in {HOLD_S * 1e3:g} ms"]
    latency = edges[0] - (HOLD_START + 1e-6)
    report.append(f"{corner} hold_ms = {(edges[1] - edges[0] - latency) * 1e3:.4f}  ({len(parts)} segments)")
    return report


def main():
    os.environ["PDK"] = "ihp-sg13g2"
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", default="1,2,3,4,5,6,7")
    parser.add_argument("--probe", help="input currents in pA, separated by commas")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args()
    cores = options.cores.split(",")
    if options.probe:
        for corner in options.corners:
            print("\n".join(probe(corner, [float(value) for value in options.probe.split(",")], cores)), flush=True)
        return
    with ThreadPoolExecutor(max_workers=len(cores)) as pool:
        jobs = [pool.submit(corner_runs, corner, cores[index % len(cores)])
                for index, corner in enumerate(options.corners)]
        for job in jobs:
            print("\n".join(job.result()), flush=True)


if __name__ == "__main__":
    main()
