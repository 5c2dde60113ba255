import os
import subprocess
import sys

from pathlib import Path

import pytest

from sugartile import build
from sugartile.checks import CheckError
from sugartile.checks.footprint import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLISTS = Path(ROOT) / "tests" / "cases" / "footprint"


def footprint(path):
    return subprocess.run([sys.executable, "-m", "sugartile.checks.footprint", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# JUST INSIDE AND JUST PAST THE LIMIT OF 1.25, WIDE AND TALL
@pytest.mark.parametrize("name, ratio", [
    ("footprint_under_wide", 1.249), ("footprint_under_tall", 1.249),
    ("footprint_over_wide", 1.251), ("footprint_over_tall", 1.251),
])
def test_ratio_either_side_of_the_limit(cases, name, ratio):
    result = footprint(cases / f"{name}.gds")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["mim_um2"] == pytest.approx(10000)
    assert figures["ratio"] == pytest.approx(ratio, abs=2e-5)
    assert figures["bbox_um2"] == pytest.approx(figures["width_um"] * figures["height_um"], rel=1e-5)


# FILES IT CANNOT MEASURE
@pytest.mark.parametrize("name, message", [
    ("footprint_no_mim", "no MIM shapes"),
    ("garbled", "not a GDS file"),
    ("missing", "no such file"),
])
def test_unmeasurable_layout_fails(cases, name, message):
    result = footprint(cases / f"{name}.gds")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
    with pytest.raises(CheckError, match=message):
        measure(cases / f"{name}.gds")


def test_plate_cell_against_its_sides(tmp_path):
    # Hand value: 117.2 um by 58.9 um over two plates of 57.7 um a side is 6903.08 / 6658.58 = 1.0367.
    figures = measure(build("cmim_plate_cmem").write_gds(tmp_path / "cmim_plate_cmem.gds"))
    assert figures["bbox_um2"] == pytest.approx(117.2 * 58.9, rel=1e-6)
    assert figures["mim_um2"] == pytest.approx(2 * 57.7 * 57.7, rel=1e-6)
    assert figures["ratio"] == pytest.approx(1.0367, abs=1e-4)


# AGAINST THE EXTRACTED NETLIST
# Two plates of 57.7 um are 6658.58 um2, and one plate 0.2 um wider or narrower moves that by 0.17%.
@pytest.fixture(scope="module")
def plate_cell(tmp_path_factory):
    return build("cmim_plate_cmem").write_gds(tmp_path_factory.mktemp("footprint") / "cmim_plate_cmem.gds")


def test_netlist_agrees_with_the_drawn_plates(plate_cell):
    result = subprocess.run([sys.executable, "-m", "sugartile.checks.footprint", plate_cell,
                             "--netlist", str(NETLISTS / "cmem.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["netlist_mim_um2"] == pytest.approx(6658.58, abs=0.01)
    assert figures["ratio"] == pytest.approx(1.0367, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("cmem_plate_wider", "differs from the drawn"),
    ("cmem_plate_narrower", "differs from the drawn"),
    ("no_cmim", "holds no cap_cmim"),
    ("garbled", "unparsed cap_cmim parameter"),
    ("missing", "cannot read"),
])
def test_netlist_that_disagrees_or_cannot_be_read_fails(plate_cell, name, message):
    result = subprocess.run([sys.executable, "-m", "sugartile.checks.footprint", plate_cell,
                             "--netlist", str(NETLISTS / f"{name}.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""
