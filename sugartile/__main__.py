import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from . import lvs
from .catalogue import CELLS, build
from .errors import DesignError
from .kit import load

USAGE = """usage: python3 -m sugartile netlist CELL FILE
       python3 -m sugartile lvs-view CELL TIES.json FILE
       python3 -m sugartile klayout-lvs [--jobs N] [--gds DIR] [--views DIR] [--runs DIR] CELL...
       python3 -m sugartile cells"""


def klayout_lvs(arguments):
    """Runs the kit's LVS deck on each cell, one run folder each, and prints one line per cell."""
    parser = argparse.ArgumentParser(prog="python3 -m sugartile klayout-lvs")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--views", default="build/lvs")
    parser.add_argument("--runs", default="build/klayout_lvs")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        raise DesignError("--jobs must be at least 1")
    kit = load()

    def one(cell):
        try:
            return lvs.run(cell, os.path.join(options.gds, f"{cell}.gds"), os.path.join(options.views, f"{cell}.cdl"),
                           os.path.join(options.runs, cell), kit)
        except Exception as error:
            # A crash must never read as a match.
            return False, f"the run crashed: {type(error).__name__}: {error}"

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(one, options.cells))
    for cell, (matched, text) in zip(options.cells, results):
        print(f"{cell}  {'MATCH' if matched else 'MISMATCH'}  {text}")
    failed = sum(not matched for matched, _ in results)
    print(f"kit LVS deck: {len(results) - failed} of {len(results)} cells match")
    return 1 if failed else 0


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "netlist":
        build(arguments[1]).write_spice(arguments[2])
        return 0
    if len(arguments) == 4 and arguments[0] == "lvs-view":
        lvs.write_view(build(arguments[1]), arguments[2], arguments[3])
        return 0
    if arguments and arguments[0] == "klayout-lvs":
        return klayout_lvs(arguments[1:])
    if len(arguments) == 1 and arguments[0] == "cells":
        print("\n".join(CELLS))
        return 0
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DesignError, KeyError) as error:
        sys.exit(f"sugartile: {error}")
