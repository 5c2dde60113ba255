import sys

from .catalogue import CELLS, build
from .errors import DesignError


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "netlist":
        build(arguments[1]).write_spice(arguments[2])
        return 0
    if len(arguments) == 1 and arguments[0] == "cells":
        print("\n".join(CELLS))
        return 0
    print("usage: python3 -m sugartile netlist CELL FILE | cells", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (DesignError, KeyError) as error:
        sys.exit(f"sugartile: {error}")
