import os
import shutil
import subprocess
from pathlib import Path

import pytest

from sugartile import DesignError
from sugartile.bias import LeakBias
from sugartile.bias.floorplan import Strand, wired_nets
from sugartile.bias.leak_bias import alternate, pairs

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "doc" / "leak_bias" / "cell_2" / "leak_bias.spice"


def devices(cell):
    return [line.split() for line in cell.spice().splitlines() if line.startswith("X")]


# NETLIST
def test_default_cell_lists_every_device():
    cell = LeakBias("leak_bias")
    text = cell.spice()
    assert ".subckt leak_bias VDD VSS VREST VBLEAK VRFR\n" in text
    found = devices(cell)
    models = [words[-4] if words[-4].startswith("sg13") else words[3] for words in found]
    assert models.count("sg13_lv_pmos") == 298 and models.count("sg13_lv_nmos") == 59
    assert models.count("cap_cmim") == 5
    assert "XNR z VBLEAK VREST VSS sg13_lv_nmos w=0.5u l=2u ng=1" in text
    assert "XC_REST VREST VSS cap_cmim w=14u l=14u" in text
    # Every bulk is on its rail.
    for words in found:
        if words[5] == "sg13_lv_nmos":
            assert words[4] == "VSS", words
        elif words[5] == "sg13_lv_pmos":
            assert words[4] == "VDD", words


def test_ratios_are_parameters():
    default = devices(LeakBias("leak_bias"))
    changed = devices(LeakBias("leak_bias", rfr_pairs=2, feed_fingers=4, rail_scale=1))
    assert len(default) - len(changed) == 4 + 6
    names = [words[0] for words in changed]
    assert "XPRX_3_s1" not in names and "XPRX_2_s2" in names and "XPFR_5" not in names and "XPFT_4" in names


def test_default_cell_is_the_studied_circuit(tmp_path):
    """The netlister types out the circuit of the study on the schematic, up to names (netgen compares)."""
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    netlist = tmp_path / "leak_bias.spice"
    LeakBias("leak_bias").write_spice(str(netlist))
    setup = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    result = subprocess.run(["netgen", "-batch", "lvs", f"{STUDY} leak_bias", f"{netlist} leak_bias", str(setup),
                             str(tmp_path / "compare.out")], capture_output=True, text=True, cwd=tmp_path)
    assert "Circuits match uniquely." in result.stdout, result.stdout[-2000:]
    assert "roperty errors" not in result.stdout, result.stdout[-2000:]


def test_a_narrower_rail_is_not_the_studied_circuit(tmp_path):
    if shutil.which("netgen") is None:
        pytest.fail("netgen is not on PATH")
    netlist = tmp_path / "leak_bias.spice"
    LeakBias("leak_bias", rail_scale=1).write_spice(str(netlist))
    setup = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    result = subprocess.run(["netgen", "-batch", "lvs", f"{STUDY} leak_bias", f"{netlist} leak_bias", str(setup),
                             str(tmp_path / "compare.out")], capture_output=True, text=True, cwd=tmp_path)
    # The same topology with other widths: netgen matches the circuits and reports the sizes.
    assert "Circuits match uniquely." not in result.stdout or "Property errors were found." in result.stdout


@pytest.mark.parametrize("params, message", [
    (dict(rfr_pairs=0), "at least 1"),
    (dict(rfr_pairs=13), "over 12"),
    (dict(feed_fingers=13), "over 12"),
    (dict(rail_scale=0), "at least 1"),
    (dict(feed_fingers="5"), "whole number"),
    (dict(parameters="x.json"), "takes rfr_pairs"),
])
def test_bad_parameters_fail(params, message):
    with pytest.raises(DesignError, match=message):
        LeakBias("leak_bias", **params)


def test_wrong_kit_fails():
    with pytest.raises(DesignError):
        LeakBias("leak_bias", kit="nokit")


# STRANDS
def test_alternate_and_pairs():
    assert alternate("VDD", "d", 3) == ["d", "VDD", "d"]
    strips, names = pairs("VDD", "x", 2, "m", "P")
    assert strips == ["m_1", "x", "m_2", "VDD"]
    assert names == ["P_1_s1", "P_1_s2", "P_2_s2", "P_2_s1"]


def test_strand_devices_follow_its_strips():
    strand = Strand("nmos", 0.15, 10.0, "g", ["a", "m", "b"], ["M1", "M2"])
    assert strand.devices() == [("M1", "a", "g", "m"), ("M2", "m", "g", "b")]


@pytest.mark.parametrize("strips, names, dummies, message", [
    (["a", "b"], ["M1", "M2"], False, "needs 3 strip nets"),
    (["a", "m", "b"], ["M1", "M2"], True, "ends on one net"),
])
def test_bad_strands_fail(strips, names, dummies, message):
    with pytest.raises(DesignError, match=message):
        Strand("nmos", 0.15, 10.0, "g", strips, names, dummies)


def test_a_net_on_one_strip_alone_stays_unwired():
    rows = [("nmos", [Strand("nmos", 0.15, 10.0, "g", ["a", "m", "b"], ["M1", "M2"]),
                      Strand("nmos", 0.15, 10.0, "h", ["b", "c"], ["M3"])])]
    wired = wired_nets(rows, [("C1", "c", "VSS", 5, 5)], ["a"])
    assert wired == {"a", "b", "c", "g", "h", "VSS"}
