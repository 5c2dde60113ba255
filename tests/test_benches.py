import os
import re
import shutil
import subprocess

import pytest

from sugartile.cell import ROOT

BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases", "benches")
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)$", re.MULTILINE)


def run(bench, standin, folder):
    """One bench at typical on a stand-in for the neuron: exit status and the figures it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(kit, ".spiceinit")) as source:
        init = source.read()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    with open(os.path.join(BENCHES, f"{bench}.sp")) as source:
        title, body = source.read().split("\n", 1)
    deck = "\n".join([title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27",
                      ".param vdd=1.2", f".include {os.path.join(CASES, standin)}", body])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stdout


# REST
def test_rest_counts_each_current_once(tmp_path):
    # 1.2 V over 1 GOhm to VSS and 1.0 V over 1 GOhm into VREST: VDD delivers 2.2 nA, of which
    # VREST sinks 1.0 nA. Adding every source's magnitude would give 3.2 nA.
    status, figures, _ = run("rest", "rest_resistors.spice", tmp_path)
    assert status == 0
    assert figures["current_na"] == [pytest.approx(2.2, rel=1e-3)]
    assert figures["vrest_sink_na"] == [pytest.approx(1.0, rel=1e-3)]
    assert figures["vss_sink_na"] == [pytest.approx(1.2, rel=1e-3)]


# KICK
def test_kick_against_coupling_ratio(tmp_path):
    # A 1.2 V edge through 1 pF onto 10 pF at each of the six edges in 60 ms. Read from SPIKE at
    # 12 mV it is (1.2 - 0.012) / 11 = 108.0 mV, and from SPIKE's base 1.2 / 11 = 109.1 mV. Where
    # the step before the edge is long, the 12 mV crossing is interpolated back towards the base.
    status, figures, output = run("kick", "spike_train_driven.spice", tmp_path)
    assert status == 0, output
    assert len(figures["kick_mv"]) == 6
    for kick in figures["kick_mv"]:
        assert 107.9 <= kick <= 109.2
    assert all(value == pytest.approx(1.2, abs=1e-3) for value in figures["spike_high_v"])
    assert all(points >= 4 for points in figures["edge_points"])


def test_kick_unresolved_edge_fails(tmp_path):
    # A linear 1.6 us edge gets a time point only at its ends and where the 5 us step limit falls,
    # which leaves 3 points between 10% and 90%, one under the bench's least.
    status, figures, output = run("kick", "spike_train.spice", tmp_path)
    assert status != 0
    assert "edge 1 holds only 3 time points" in output


@pytest.mark.parametrize("standin, message", [("slow_train.spice", "only 2 spikes"), ("silent.spice", "only 0 spikes")])
def test_kick_too_few_edges_fails(tmp_path, standin, message):
    status, figures, output = run("kick", standin, tmp_path)
    assert status != 0
    assert message in output
    assert "kick_mv" not in figures


# FIRING
@pytest.mark.parametrize("standin, spikes", [("spike_train.spice", 10), ("slow_train.spice", 4), ("silent.spice", 0),
                                            ("train_39.spice", 39)])
def test_firing_counts(tmp_path, standin, spikes):
    status, figures, output = run("firing", standin, tmp_path)
    assert status == 0, output
    assert figures["spikes"] == [spikes]


def test_firing_past_its_count_fails(tmp_path):
    status, figures, output = run("firing", "train_40.spice", tmp_path)
    assert status != 0
    assert "past the count" in output
    assert "spikes" not in figures


def test_missing_standin_fails(tmp_path):
    status, figures, _ = run("firing", "absent.spice", tmp_path)
    assert status != 0
    assert "spikes" not in figures
