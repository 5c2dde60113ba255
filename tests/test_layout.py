import os
import shutil
import subprocess

import klayout.db as db
import pytest

from sugartile import CELLS, DesignError, build
from sugartile import kit as kits
from sugartile.cell import TILE_SCRIPT

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def labels(layout, top, kit):
    """Metal and position of every text on a metal text layer, placed in the top cell itself."""
    found = {}
    for metal in METALS:
        index = layout.find_layer(*kit.layer(metal, "text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((metal, db.Point(shape.text.x, shape.text.y)))
    return found


def on_metal(layout, top, kit, metal, point):
    index = layout.find_layer(*kit.layer(metal, "drawing"))
    if index is None:
        return False
    drawn = db.Region(top.begin_shapes_rec(index)).merged()
    return any(polygon.inside(point) for polygon in drawn.each())


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_labelled(name, tmp_path):
    cell = build(name)
    layout = db.Layout()
    layout.read(cell.write_gds(tmp_path / f"{name}.gds"))
    top = layout.cell(name)
    kit = kits.load()

    assert top is not None and top.is_top()
    found = labels(layout, top, kit)
    for port in cell.ports:
        assert port in found, f"{name}: no label {port} in the top cell"
        for metal, point in found[port]:
            assert on_metal(layout, top, kit, metal, point), f"{name}: label {port} at {point} is off {metal}"


def test_labels_are_ports(tmp_path):
    cell = build("mirror_n_ratio")
    layout = db.Layout()
    layout.read(cell.write_gds(tmp_path / "mirror_n_ratio.gds"))
    assert set(labels(layout, layout.cell("mirror_n_ratio"), kits.load())) == set(cell.ports)


# TILER FAILURE
# write_gds sets KLAYOUT_PATH from the kit, so the PCell library is taken away through a PDK_ROOT
# whose kit holds only the files that sugartile itself reads.
def test_kit_without_pcells(monkeypatch, tmp_path):
    real = kits.load()
    fake_root = tmp_path / "pdk"
    klayout_path = fake_root / "ihp-sg13g2" / "libs.tech" / "klayout"
    for source in (real.drc_rules_file, real.device_file, real.layer_file):
        target = klayout_path / source[len(real.klayout_path) + 1:]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    monkeypatch.setenv("PDK_ROOT", str(fake_root))
    monkeypatch.setattr(kits, "_loaded", {})

    layout = tmp_path / "pair_n_leak.gds"
    with pytest.raises(DesignError, match="SG13_dev"):
        build("pair_n_leak").write_gds(layout)
    assert not layout.exists()


def test_tile_script_without_cell(tmp_path):
    environment = dict(os.environ, KLAYOUT_PATH=kits.load().klayout_path, TMPDIR=str(tmp_path))
    result = subprocess.run(["klayout", "-zz", "-r", TILE_SCRIPT, "-rd", f"out={tmp_path / 'none.gds'}"],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0, "tile.py exited 0 without a cell"
    assert "usage" in result.stdout + result.stderr
