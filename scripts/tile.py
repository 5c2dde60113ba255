import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sugartile.catalogue import build  # noqa: E402
from sugartile.kit import load  # noqa: E402
from sugartile.tiler import Tiler  # noqa: E402



def stop(message):
    # KLayout drops the text of sys.exit("...") and returns 0, so print it and exit with a number.
    print(message, file=sys.stderr)
    sys.exit(1)


# klayout -rd sets these as globals of this script
arguments = {name: globals().get(name) for name in ("cell", "kind", "params", "kit", "out")}
if not arguments["cell"] or not arguments["out"]:
    stop("usage: klayout -zz -r scripts/tile.py -rd cell=NAME -rd out=FILE.gds [-rd kind=K -rd params=JSON]")
kit_name = arguments["kit"] or "ihp-sg13g2"
params = json.loads(arguments["params"]) if arguments["params"] else None
design = build(arguments["cell"], arguments["kind"], params, kit=kit_name)
tiler = Tiler(load(kit_name), design.name)
design.draw(tiler)
missing = [port for port in design.ports if port not in tiler.pins]
if missing:
    stop(f"{design.name}: ports not labelled: {' '.join(missing)}")
tiler.write(arguments["out"])
# The tie records go beside the GDS, for the LVS view of the kit's deck.
with open(os.path.splitext(arguments["out"])[0] + ".ties.json", "w") as handle:
    json.dump(tiler.ties, handle, indent=1)
