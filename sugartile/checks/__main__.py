import argparse
import sys
import traceback

from ..errors import DesignError
from . import CHECKS
from .common import CheckError


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugartile.checks",
                                     description="Layout checks on the top cell of each GDS file.")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("-v", "--verbose", action="store_true", help="print the detail lines of each result")
    options = parser.parse_args(arguments)

    failed = errors = 0
    for path in options.files:
        try:
            result = CHECKS[options.check](path)
        except (CheckError, DesignError) as error:
            errors += 1
            print(f"{path}  ERROR  {error}")
            continue
        except Exception as error:
            # A crash must never read as a pass, so it is counted as an error with its trace.
            errors += 1
            traceback.print_exc()
            print(f"{path}  ERROR  {options.check} check crashed: {type(error).__name__}: {error}")
            continue
        print(result.headline())
        if options.verbose:
            for line in result.lines:
                print(f"    {line}")
        failed += not result.passed
    sys.stdout.flush()
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
