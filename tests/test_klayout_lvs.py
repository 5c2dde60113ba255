import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

from sugartile import build, lvs
from sugartile.errors import DesignError
from sugartile.kit import load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# TIE SIZES
# The kit's deck extracted the ring of pair_n_wide (inner box 5.74 um a side, 0.78 um thick) as
# A = 20.3424 um2 and P = 52.16 um, and the strap of strap_row_p (2.34 um by 1 um) as 2.34 um2 and 6.68 um.
def test_ring_size_by_hand():
    area, perimeter = lvs.tie_size(dict(shape="ring", width=5740, height=5740, thickness=780))
    assert area == (5740 + 1560) ** 2 - 5740 ** 2 == 20342400
    assert perimeter == 52160


def test_unequal_ring_sides_in_both_orders():
    wide = lvs.tie_size(dict(shape="ring", width=6000, height=2000, thickness=1000))
    tall = lvs.tie_size(dict(shape="ring", width=2000, height=6000, thickness=1000))
    assert wide == tall == (8000 * 4000 - 12000000, 2 * 12000 + 2 * 8000)


def test_strap_size_by_hand():
    assert lvs.tie_size(dict(shape="strap", length=2340, thickness=1000)) == (2340000, 6680)


@pytest.mark.parametrize("record, message", [
    (dict(shape="disc", thickness=780), "ring or a strap"),
    (dict(shape="ring", width=5740, thickness=780), "lacks"),
    (dict(shape="strap", length=0, thickness=780), "positive whole"),
    (dict(shape="strap", length=2.5, thickness=780), "positive whole"),
    ("ring", "lacks"),
])
def test_garbled_tie_record_fails(record, message):
    with pytest.raises(DesignError, match=message):
        lvs.tie_size(record)


def test_tie_records_unreadable(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        lvs.read_ties(tmp_path / "none.ties.json")
    (tmp_path / "bad.ties.json").write_text("[{")
    with pytest.raises(DesignError, match="not valid JSON"):
        lvs.read_ties(tmp_path / "bad.ties.json")
    (tmp_path / "dict.ties.json").write_text("{}")
    with pytest.raises(DesignError, match="list of tie records"):
        lvs.read_ties(tmp_path / "dict.ties.json")


# THE VIEW
RING = dict(model="ptap1", pin="B", shape="ring", width=5740, height=5740, thickness=780)


def test_view_of_a_pair():
    text = lvs.view(build("pair_n_wide"), [RING])
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt pair_n_wide DA DB GA GB S B"
    assert "MMA DA GA S B_sub sg13_lv_nmos w=4u l=0.5u" in lines
    assert "RTIE1 B B_sub ptap1 A=20.3424p P=52.16u" in lines
    assert lines.count("MDUMMY1_1 S S S B_sub sg13_lv_nmos w=1u l=0.5u") == 1
    assert not [line for line in lines if line.startswith("X")]


def test_view_of_plates_has_no_tie():
    text = lvs.view(build("cmim_plate_cmem"), [])
    assert text.count("cap_cmim w=57.7u l=57.7u m=1") == 2


def test_view_without_the_tie_fails():
    with pytest.raises(DesignError, match="no tie serves the bulk of B"):
        lvs.view(build("pair_n_wide"), [])


def test_view_with_a_tie_on_no_port_fails():
    with pytest.raises(DesignError, match="not a port"):
        lvs.view(build("pair_n_wide"), [dict(RING, pin="SUB")])


def test_view_with_an_unknown_tie_fails():
    with pytest.raises(DesignError, match="not ptap1 or ntap1"):
        lvs.view(build("pair_n_wide"), [dict(RING, model="nokit_tap")])


# THE KIT'S DECK
@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """pair_n_wide tiled, its tie records and its LVS view, in a folder of its own."""
    folder = tmp_path_factory.mktemp("klayout_lvs")
    cell = build("pair_n_wide")
    gds = cell.write_gds(folder / "pair_n_wide.gds")
    view = lvs.write_view(cell, folder / "pair_n_wide.ties.json", folder / "pair_n_wide.cdl")
    return cell, gds, view


def deck_run(pair, tmp_path, edit=None, gds=None):
    _, built_gds, view = pair
    netlist = tmp_path / "pair_n_wide.cdl"
    text = open(view).read()
    if edit:
        changed = edit(text)
        assert changed != text, "the edit changed nothing"
        text = changed
    netlist.write_text(text)
    return lvs.run("pair_n_wide", gds or built_gds, str(netlist), str(tmp_path / "run"), load())


def test_deck_matches_the_pair(pair, tmp_path):
    matched, text = deck_run(pair, tmp_path)
    assert matched, text


def test_width_one_nm_off_fails(pair, tmp_path):
    # One database unit on a 4 um device, 0.025%: past the deck's tolerance on MOS sizes.
    matched, text = deck_run(pair, tmp_path, lambda t: t.replace("MMA DA GA S B_sub sg13_lv_nmos w=4u",
                                                                 "MMA DA GA S B_sub sg13_lv_nmos w=4.001u"))
    assert not matched
    assert "Mismatch" in text


def test_width_within_rounding_matches(pair, tmp_path):
    # 0.1 pm on 4 um is rounding, inside the deck's tolerance: the case just inside the one above.
    matched, text = deck_run(pair, tmp_path, lambda t: t.replace("MMA DA GA S B_sub sg13_lv_nmos w=4u",
                                                                 "MMA DA GA S B_sub sg13_lv_nmos w=4.0000001u"))
    assert matched, text


def test_tie_area_off_fails(pair, tmp_path):
    matched, _ = deck_run(pair, tmp_path, lambda t: t.replace("A=20.3424p", "A=20.3444p"))
    assert not matched


def test_missing_tie_line_fails(pair, tmp_path):
    matched, text = deck_run(pair, tmp_path, lambda t: "\n".join(
        line for line in t.splitlines() if not line.startswith("RTIE")))
    assert not matched
    assert "B_SUB" in text


def test_missing_gds_fails(pair, tmp_path):
    matched, text = deck_run(pair, tmp_path, gds=str(tmp_path / "none.gds"))
    assert not matched
    assert text.startswith("no GDS")


def test_missing_view_fails(pair, tmp_path):
    _, gds, _ = pair
    matched, text = lvs.run("pair_n_wide", gds, str(tmp_path / "none.cdl"), str(tmp_path / "run"), load())
    assert not matched and text.startswith("no LVS view")


# A STAND-IN DECK: the runner's reading of a run that ends without a verdict or stops
def stand_in_kit(tmp_path, body):
    deck = tmp_path / "kit" / "tech" / "lvs" / "run_lvs.py"
    deck.parent.mkdir(parents=True)
    deck.write_text("import os, sys\n"
                    "options = dict(a[2:].split('=', 1) for a in sys.argv[1:])\n"
                    "log = os.path.join(options['run_dir'], 'pair_n_wide.log')\n" + body)
    return SimpleNamespace(klayout_path=str(tmp_path / "kit"))


@pytest.mark.parametrize("body, message", [
    ("open(log, 'w').write('Starting SG13G2 LVS Comparison\\n')\n", "gives no verdict"),
    ("sys.exit(3)\n", "stopped with exit 3"),
    ("pass\n", "wrote no log"),
])
def test_run_without_a_verdict_fails(pair, tmp_path, body, message):
    _, gds, view = pair
    matched, text = lvs.run("pair_n_wide", gds, view, str(tmp_path / "run"), stand_in_kit(tmp_path, body))
    assert not matched
    assert message in text


def test_verdict_of_an_earlier_run_is_not_read(pair, tmp_path):
    _, gds, view = pair
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (run_dir / "pair_n_wide.log").write_text(lvs.MATCH + "\n")
    body = "open(log, 'a').write('Starting SG13G2 LVS Comparison\\n')\n"
    matched, text = lvs.run("pair_n_wide", gds, view, str(run_dir), stand_in_kit(tmp_path, body))
    assert not matched
    assert "gives no verdict" in text


def test_deck_missing_fails(pair, tmp_path):
    _, gds, view = pair
    matched, text = lvs.run("pair_n_wide", gds, view, str(tmp_path / "run"),
                            SimpleNamespace(klayout_path=str(tmp_path / "nokit")))
    assert not matched and "deck is missing" in text


def test_command_fails_on_one_mismatch(pair, tmp_path):
    """Two cells, one of which matches: the command prints a line each and fails."""
    _, gds, view = pair
    for folder in ("gds", "views"):
        (tmp_path / folder).mkdir()
    os.symlink(gds, tmp_path / "gds" / "pair_n_wide.gds")
    os.symlink(view, tmp_path / "views" / "pair_n_wide.cdl")
    result = subprocess.run([sys.executable, "-m", "sugartile", "klayout-lvs", "--gds", str(tmp_path / "gds"),
                             "--views", str(tmp_path / "views"), "--runs", str(tmp_path / "runs"),
                             "pair_n_wide", "pair_n_leak"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("pair_n_wide  MATCH")
    assert lines[1].startswith("pair_n_leak  MISMATCH  no GDS")
    assert lines[-1] == "kit LVS deck: 1 of 2 cells match"
