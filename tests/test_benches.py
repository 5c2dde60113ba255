import os
import re
import shutil
import subprocess

import pytest

from sugartile.cell import ROOT
from sugartile.errors import DesignError

BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases", "benches")
FIGURE = re.compile(r"^([a-z_0-9]+)\s+=\s+(\S+)$", re.MULTILINE)


def run(bench, standin, folder):
    """One bench at typical on a stand-in for the neuron, and one for the bias cell where the bench holds
    it: exit status and the figures it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    with open(os.path.join(kit, ".spiceinit")) as source:
        init = source.read()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    with open(os.path.join(BENCHES, f"{bench}.sp")) as source:
        title, body = source.read().split("\n", 1)
    deck = "\n".join([title, ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27",
                      ".param vdd=1.2", f".include {os.path.join(CASES, standin)}",
                      f".include {os.path.join(CASES, 'bias_standin.spice')}", body])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures, result.stdout


# REST
def test_rest_counts_each_current_once(tmp_path):
    # 1.2 V over 1 GOhm to VSS and 1.0 V over 1 GOhm into VREST: the neuron's VDD delivers 2.2 nA, of
    # which VREST sinks 1.0 nA, and a tenth of the cell's 10 nA adds 1.0 nA. Counting the current into
    # VREST again would give 4.2 nA, and the cell's whole supply 12.2 nA.
    status, figures, _ = run("rest", "rest_resistors.spice", tmp_path)
    assert status == 0
    assert figures["current_na"] == [pytest.approx(3.2, rel=1e-3)]
    assert figures["vdd_na"] == [pytest.approx(2.2, rel=1e-3)]
    assert figures["cell_na"] == [pytest.approx(10.0, rel=1e-3)]
    assert figures["vrest_sink_na"] == [pytest.approx(1.0, rel=1e-3)]
    assert figures["vss_sink_na"] == [pytest.approx(1.2, rel=1e-3)]


def test_rest_margins_of_the_hold_nodes(tmp_path):
    # The stand-in holds the refractory node 50 mV under VREST and the adaptation node 10 mV over it.
    status, figures, output = run("rest", "rest_holds.spice", tmp_path)
    assert status == 0, output
    assert figures["reset_margin_mv"] == [pytest.approx(50, abs=0.01)]
    assert figures["sink_margin_mv"] == [pytest.approx(-10, abs=0.01)]


# KICK
def test_kick_against_coupling_ratio(tmp_path):
    # A 1.2 V edge through 1 pF onto 10 pF at each of the three edges in 35 ms. Read from SPIKE at
    # 12 mV it is (1.2 - 0.012) / 11 = 108.0 mV, and from SPIKE's base 1.2 / 11 = 109.1 mV. Where
    # the step before the edge is long, the 12 mV crossing is interpolated back towards the base.
    status, figures, output = run("kick", "spike_train_driven.spice", tmp_path)
    assert status == 0, output
    assert len(figures["kick_mv"]) == 3
    for kick in figures["kick_mv"]:
        assert 107.9 <= kick <= 109.2
    assert all(value == pytest.approx(1.2, abs=1e-3) for value in figures["spike_high_v"])
    assert all(points >= 4 for points in figures["edge_points"])


def test_kick_unresolved_edge_fails(tmp_path):
    # A linear 1.2 us edge with the bench's 10 us step limit gets 3 time points between 10% and 90%,
    # one under the bench's least.
    status, figures, output = run("kick", "spike_train.spice", tmp_path)
    assert status != 0
    assert "edge 1 holds only 3 time points" in output


@pytest.mark.parametrize("standin, message", [("train_20ms.spice", "only 2 spikes"), ("slow_train.spice", "only 1 spikes"),
                                             ("silent.spice", "only 0 spikes")])
def test_kick_too_few_edges_fails(tmp_path, standin, message):
    status, figures, output = run("kick", standin, tmp_path)
    assert status != 0
    assert message in output
    assert "kick_mv" not in figures


# FIRING
# Each stand-in's train runs whatever the input, so the 20 ms run at 5 nA counts the same train's
# first 20 ms: 2 edges of spike_train, 1 of slow_train, 7 of train_39 and 8 of train_40.
@pytest.mark.parametrize("standin, spikes, spikes_5na", [("spike_train.spice", 10, 2), ("slow_train.spice", 4, 1),
                                                        ("silent.spice", 0, 0), ("train_39.spice", 39, 7),
                                                        ("train_40.spice", 40, 8)])
def test_firing_counts(tmp_path, standin, spikes, spikes_5na):
    status, figures, output = run("firing", standin, tmp_path)
    if spikes >= 40:
        assert status != 0
        assert "past the count" in output
        assert "spikes" not in figures
        return
    assert status == 0, output
    assert figures["spikes"] == [spikes]
    assert figures["spikes_5na"] == [spikes_5na]


def test_firing_counts_follow_the_input(tmp_path):
    # gated_stall fires every 10 ms below 3 nA and never above it.
    status, figures, output = run("firing", "gated_stall.spice", tmp_path)
    assert status == 0, output
    assert figures["spikes"] == [10]
    assert figures["spikes_5na"] == [0]


def test_firing_past_its_count_at_5na_fails(tmp_path):
    # gated_fast gives 50 edges in 20 ms over 3 nA and none under it.
    status, figures, output = run("firing", "gated_fast.spice", tmp_path)
    assert status != 0
    assert figures["spikes"] == [0]
    assert "40 spikes or more at 5 nA" in output
    assert "spikes_5na" not in figures


def test_crowbar_read_before_the_edge(tmp_path):
    # VREST takes 50 nA at 4 ms and 400 nA during the first edge, which starts at 5 ms. The peak
    # before SPIKE leaves 1% of VDD is the 50 nA, and the 100 GOhm from the membrane adds under 10 pA.
    status, figures, output = run("firing", "crowbar_train.spice", tmp_path)
    assert status == 0, output
    assert figures["crowbar_na"] == [pytest.approx(50, abs=0.01)]


def test_silent_neuron_prints_no_crowbar(tmp_path):
    status, figures, output = run("firing", "silent.spice", tmp_path)
    assert status == 0, output
    assert "crowbar_na" not in figures


def test_missing_standin_fails(tmp_path):
    status, figures, _ = run("firing", "absent.spice", tmp_path)
    assert status != 0
    assert "spikes" not in figures


# REPLICAS
NEURON_BENCHES = ("adaptation", "firing", "refractory")
# Benches on the drawn bias cell: only VDD, the input and the meters are ideal sources.
CELL_BENCHES = ("bias", "kick", "rest", "rheobase_base", "rheobase_bias", "startup", "trip")


def replica_values(text):
    """What a bench's two replicas are set to: currents, drains and device sizes."""
    found = {}
    for key, pattern in [
        ("leak_pa", r"when replica_pa=(\S+)"),
        ("discharge_na", r"when discharge_na=(\S+)"),
        ("rest_v", r"^Vreplica_rest replica_rest 0 (\S+)$"),
        ("discharge_drain_v", r"^Vdischarge_drain discharge_drain 0 (\S+)$"),
        ("leak_size", r"^xreplica .* sg13_lv_nmos w=(\S+)u l=(\S+)u"),
        ("discharge_size", r"^xdischarge .* sg13_lv_nmos w=(\S+)u l=(\S+)u"),
    ]:
        match = re.findall(pattern, text, re.MULTILINE)
        assert len(match) == 1, f"{key}: {match}"
        found[key] = tuple(float(v) for v in match[0]) if isinstance(match[0], tuple) else float(match[0])
    return found


@pytest.mark.parametrize("bench", NEURON_BENCHES)
def test_replicas_follow_the_parameters(bench):
    import json
    with open(os.path.join(ROOT, "sugartile", "neuron", "lif.json")) as handle:
        values = json.load(handle)
    bias, devices = values["bias"], values["devices"]
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        found = replica_values(handle.read())
    assert found["leak_pa"] == bias["VBLEAK_pa"]
    assert found["discharge_na"] == bias["VRFR_na"]
    assert found["rest_v"] == bias["VREST_v"]
    assert found["discharge_drain_v"] == bias["VRFR_drain_v"]
    assert found["leak_size"] == (devices["leak"]["w"], devices["leak"]["l"])
    assert found["discharge_size"] == (devices["rfr_discharge"]["w"], devices["rfr_discharge"]["l"])


@pytest.mark.parametrize("bench", CELL_BENCHES)
def test_cell_benches_hold_no_ideal_rail(bench):
    """No source drives a rail; a meter of 0 V between the cell and the neuron reads one."""
    with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line and line[0] in "VvIiEe"]
    for words in lines:
        nets = {net.lower() for net in words[1:3]}
        if nets & {"vrest", "vbleak", "vrfr", "vadp"}:
            assert "meter" in words[0].lower() and words[3:] == ["0"], words


def test_cell_benches_instantiate_the_cell():
    for bench in CELL_BENCHES:
        with open(os.path.join(BENCHES, f"{bench}.sp")) as handle:
            assert any(line.split()[-1:] == ["leak_bias"] for line in handle.read().splitlines()), bench


def test_replica_values_garbled():
    with pytest.raises(AssertionError, match="discharge_na"):
        replica_values("when replica_pa=300\nVreplica_rest replica_rest 0 0.2\n")


# RAIL BENCHES
def rail_module(name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, os.path.join(BENCHES, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_rail_benches_are_generated():
    module = rail_module("make_rail_benches")
    with open(module.RAIL) as handle:
        rail = "\n".join(line for line in handle.read().splitlines() if line.strip())
    with open(os.path.join(BENCHES, "rail_pair_bias.sp")) as handle:
        text = handle.read()
    assert text == module.bias_deck("rail_pair_bias: default bias of two neurons on one VREST rail", 2, rail, klu=False)
    assert text.count(" lif\n") == 2 and ".subckt vrest_rail" in text and ".option klu" not in text
    with open(os.path.join(BENCHES, "rail_pair_base.sp")) as handle:
        text = handle.read()
    assert text == module.base_deck("rail_pair_base: two neurons on one VREST rail, crosstalk", 2, rail)
    assert text.count(" lif\n") == 2 and "Iin" not in text
    folder = os.path.join(ROOT, "doc", "leak_bias", "vrest_5")
    with open(os.path.join(folder, "ten_bias.sp")) as handle:
        text = handle.read()
    assert text == module.bias_deck()
    assert text.count(" lif\n") == 10 and text.count("Iin") == 10 and "meas dc swept_a" in text
    with open(os.path.join(folder, "ten_base.sp")) as handle:
        text = handle.read()
    assert text == module.base_deck()
    assert text.count(" lif\n") == 10 and "Iin" not in text and "{vbleak_v}" in text
    cell = os.path.join(ROOT, "doc", "leak_bias", "cell_1")
    with open(os.path.join(cell, "ten_bias.sp")) as handle:
        assert handle.read() == module.ten_cell_bias()
    with open(os.path.join(cell, "ten_base.sp")) as handle:
        text = handle.read()
    assert text == module.ten_cell_base()
    assert text.count(" lif\n") == 10 and text.count(" leak_bias\n") == 1 and "Iin" not in text


def test_rail_pair_runs_the_window_the_rows_name():
    # The rows speak of 30 ms runs with the input stepped at 1 ms.
    import tomllib
    module = rail_module("rail_pair")
    assert module.STOP == 30e-3 and module.START == 1e-3
    with open(os.path.join(ROOT, "signoff", "lif.toml"), "rb") as handle:
        config = tomllib.load(handle)
    rows = {row["name"]: row for row in config["spec"]}
    assert "in 30 ms" in rows["rail_idle"]["about"] and "in 30 ms" in rows["rail_near"]["about"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["rail_pair"]["command"] == "python3 benches/rail_pair.py"


# F-I
# Each stand-in's train runs whatever the input, so every input gives the train's own rate, taken
# from the second edge to the last.
@pytest.mark.parametrize("standin, rate", [("spike_train.spice", 100.0), ("train_4.spice", 1 / 60e-3),
                                           ("train_119.spice", 1 / 1.68e-3)])
def test_fi_rates(tmp_path, standin, rate):
    status, figures, output = run("fi", standin, tmp_path)
    assert status == 0, output
    for current in (500, 1000, 2000, 5000):
        assert figures[f"rate_{current}pa_hz"] == [pytest.approx(rate, rel=1e-3)]


@pytest.mark.parametrize("standin, message", [("train_3.spice", "too few for a rate"), ("silent.spice", "too few"),
                                              ("train_120.spice", "past the count")])
def test_fi_without_a_rate_fails(tmp_path, standin, message):
    status, figures, output = run("fi", standin, tmp_path)
    assert status != 0
    assert message in output
    assert not any(name.startswith("rate_") for name in figures)


# ENERGY
def test_energy_counts_each_current_once(tmp_path):
    # VDD delivers 2 nA at 1.2 V over each 10 ms period, 24 pJ; the VREST source takes 1 nA at 0.2 V,
    # -2 pJ. Counting VREST's share into the supply's would give 22 pJ or 26 pJ.
    status, figures, output = run("energy", "energy_train.spice", tmp_path)
    assert status == 0, output
    assert figures["per_spike_pj"] == [pytest.approx(24.0, rel=1e-3)]
    assert figures["vrest_per_spike_pj"] == [pytest.approx(-2.0, rel=1e-3)]
    assert figures["period_ms"] == [pytest.approx(10.0, rel=1e-4)] and figures["periods"] == [18]


@pytest.mark.parametrize("standin, periods", [("train_4.spice", 2), ("train_59.spice", 57)])
def test_energy_at_the_count_limits(tmp_path, standin, periods):
    status, figures, output = run("energy", standin, tmp_path)
    assert status == 0, output
    assert figures["periods"] == [periods]


@pytest.mark.parametrize("standin, message", [("train_3.spice", "too few for whole periods"),
                                              ("silent.spice", "too few"), ("train_60.spice", "past the count")])
def test_energy_without_whole_periods_fails(tmp_path, standin, message):
    status, figures, output = run("energy", standin, tmp_path)
    assert status != 0
    assert message in output
    assert "per_spike_pj" not in figures
