import sys

from ..errors import DesignError
from .common import CheckError, Layout


def measure(path):
    """Bounding box of the top cell over its drawn cap_cmim (MIM) area, with both areas in um2."""
    layout = Layout(path)
    layout.require("footprint", ["MIM"])
    box = layout.top.bbox()
    width, height = layout.um(box.width()), layout.um(box.height())
    mim = layout.region("MIM").area() * layout.dbu ** 2
    return dict(width_um=width, height_um=height, bbox_um2=width * height, mim_um2=mim,
                ratio=width * height / mim)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m sugartile.checks.footprint FILE.gds", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments[0])
    except (CheckError, DesignError) as error:
        print(f"footprint: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
