import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sugartile.neuron import Lif
from sugartile.neuron.lif import PARAMETERS
from sugartile.sizing import SizingError, hand_values, judge_hand, parse_rows, read_limits
from sugartile.sizing import __main__ as command

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# A frozen parameter set, so that the rest limit cases do not move with the design.
REST_BASE = Path(__file__).parent / "cases" / "lif_rest_base.json"


def parameters(tmp_path, change=None, base=PARAMETERS):
    with open(base) as handle:
        values = json.load(handle)
    if change:
        change(values)
    path = tmp_path / "lif.json"
    path.write_text(json.dumps(values))
    return path


def run(tmp_path, path):
    """Exit code and record of the sizing command on one parameter file."""
    out = tmp_path / "sizing" / "lif.json"
    code = command.main(["lif", "--parameters", str(path), "--out", str(out)])
    return code, json.loads(out.read_text()) if out.exists() else None


def set_cfb(value):
    return lambda values: values.update(cfb_pf=value)


def widen_inv1_n(width):
    return lambda values: values["devices"]["inv1_n"].update(w=width)


@pytest.fixture(scope="module")
def default_record(tmp_path_factory):
    code, record = run(tmp_path_factory.mktemp("default"), PARAMETERS)
    assert code == 0
    return record


# HAND VALUES
def test_hand_values_against_hand_calculation(default_record):
    # Kick 1.2 V * 1 pF / (10 pF + 1 pF) = 109.09 mV, energy 0.5 * 10 pF * 1.2 V^2 = 7.2 pJ.
    hand = default_record["hand"]
    assert hand["nominal"]["kick_mv"] == pytest.approx(1.2 * 1 / (10 + 1) * 1e3)
    assert hand["nominal"]["kick_mv"] == pytest.approx(109.09, abs=0.005)
    assert hand["nominal"]["energy_pj"] == pytest.approx(7.2)
    assert hand["drawn"]["kick_mv"] == pytest.approx(109.09, rel=0.01)
    assert hand["drawn"]["energy_pj"] == pytest.approx(7.2, rel=0.01)


# KICK ROW
# 1.2 * 0.81 / 10.81 = 89.92 mV, 1.2 * 0.812 / 10.812 = 90.12 mV,
# 1.2 * 1.214 / 11.214 = 129.91 mV, 1.2 * 1.216 / 11.216 = 130.10 mV.
@pytest.mark.parametrize("cfb, kick, passed", [(0.81, 89.92, False), (0.812, 90.12, True),
                                               (1.214, 129.91, True), (1.216, 130.10, False)])
def test_kick_row(tmp_path, capsys, cfb, kick, passed):
    code, record = run(tmp_path, parameters(tmp_path, set_cfb(cfb)))
    assert code == (0 if passed else 1)
    if passed:
        assert record["hand"]["nominal"]["kick_mv"] == pytest.approx(kick, abs=0.005)
    else:
        assert record is None
        assert "outside the kick row" in capsys.readouterr().err


@pytest.mark.parametrize("scale", [0.98, 1.02])
def test_drawn_against_nominal(monkeypatch, scale):
    cell = Lif("lif")
    drawn = cell.plate_capacitances()
    monkeypatch.setattr(Lif, "plate_capacitances", lambda self: (drawn[0] * scale, drawn[1]))
    failures = judge_hand(hand_values(cell), read_limits())
    assert any(failure.startswith("energy_pj") and "differ" in failure for failure in failures)


# REST CURRENT
def test_rest_figures(default_record):
    devices = default_record["devices"]
    rest = default_record["rest"]
    assert rest["vbleak_v"] < rest["nets_v"]["VREST"]
    assert rest["total_na"] == pytest.approx(sum(device["rest"]["total_pa"] for device in devices.values()) / 1e3,
                                             rel=1e-4)

    # inv2_n and inv1_p are on with no voltage across them, so they draw gate current alone.
    for name in ("inv2_n", "inv1_p"):
        assert devices[name]["rest"]["drain_pa"] == pytest.approx(0, abs=1e-3)
        assert devices[name]["rest"]["gate_pa"] > 1
    assert devices["inv1_n"]["rest"]["drain_pa"] > 100
    assert rest["vrfr_v"] > 0


def test_crowbar_hand_value(default_record):
    # The peak lies below the trip level and well under the 667 nA of the unstarved inverter at ff_hot.
    crowbar = default_record["hand"]["crowbar"]
    assert crowbar["corner"] == "typical"
    assert 450 < crowbar["trip_mv"] < 750
    assert 10 < crowbar["peak_na"] < 300


def test_hold_table(default_record):
    # The table's device is the replica's copy on the replica's gate, so at the replica's drain of
    # 0.5 V it carries the replica's 0.56 nA. The current rises with the drain (DR-23), and the reset
    # lets go of 10 nA between VREST and the trip level.
    hold = default_record["hand"]["hold"]
    table = dict(zip(hold["drain_v"], hold["discharge_na"]))
    assert len(table) == 56 and min(table) == 0.1 and max(table) == 1.2
    assert table[0.5] == pytest.approx(0.56, rel=0.01)
    currents = hold["discharge_na"]
    assert all(b > a for a, b in zip(currents, currents[1:]))
    assert 0.2 < hold["release_v"] < 0.6
    assert hold["plate_pf"] == pytest.approx(2.0, rel=0.01)


def test_hold_replica_keeps_the_bench_size(tmp_path):
    # Like the benches' replica, the hold deck's replica stays W 0.15 um, L 0.13 um when the cell's
    # discharge is widened, so the table shows what the widened device carries on the bench's gate.
    from sugartile.sizing import hold_deck, rest_nets

    def widen(values):
        values["devices"]["rfr_discharge"]["w"] = 0.5

    cell = Lif("lif", parameters=parameters(tmp_path, widen))
    nets, replicas = rest_nets(cell)
    deck = hold_deck(cell, nets, replicas)
    assert "Xreplica replica_d gate 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1" in deck
    assert "Xdischarge drain gate 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1" in deck


# The frozen set sums 4.9956 nA with inv1_n 3.68 um wide and 5.0261 nA with 3.70 um.
@pytest.mark.parametrize("width, passed", [(3.68, True), (3.7, False)])
def test_rest_limit(tmp_path, capsys, width, passed):
    code, record = run(tmp_path, parameters(tmp_path, widen_inv1_n(width), base=REST_BASE))
    assert code == (0 if passed else 1)
    if passed:
        assert 4.5 < record["rest"]["total_na"] <= 5
    else:
        assert record is None
        assert "over the 5 nA" in capsys.readouterr().err


# BROKEN PARAMETER FILES
def drop_cfb(values):
    del values["cfb_pf"]


def drop_bias(values):
    del values["bias"]["VREST_v"]


def text_width(values):
    values["devices"]["leak"]["w"] = "0.5u"


def text_bias(values):
    values["bias"]["VBLEAK_pa"] = "300p"


@pytest.mark.parametrize("change, message", [(drop_cfb, "lack cfb_pf"), (drop_bias, "lacks VREST_v"),
                                             (text_width, "must be a number"), (text_bias, "must be a number")],
                         ids=["no_cfb", "no_vrest", "text_width", "text_bias"])
def test_garbled_parameters(tmp_path, capsys, change, message):
    code, record = run(tmp_path, parameters(tmp_path, change))
    assert code == 2 and record is None
    assert message in capsys.readouterr().err


def test_not_json(tmp_path, capsys):
    path = tmp_path / "lif.json"
    path.write_text('{"vdd": 1.2, "cmem_pf": ')
    code, record = run(tmp_path, path)
    assert code == 2 and record is None
    assert "not valid JSON" in capsys.readouterr().err


def test_missing_file(tmp_path, capsys):
    code, record = run(tmp_path, tmp_path / "absent.json")
    assert code == 2 and record is None
    assert "cannot read" in capsys.readouterr().err


def test_old_record_removed(tmp_path):
    out = tmp_path / "sizing" / "lif.json"
    out.parent.mkdir()
    out.write_text("{}")
    code, record = run(tmp_path, parameters(tmp_path, set_cfb(0.3)))
    assert code == 1 and record is None


# NGSPICE OUTPUT
ROWS = ["ROW vbleak 1.405881e-01", "ROW replica -3.00081E-10", "ROW vrfr 1.72e-02", "ROW discharge 5.6e-10"]


def devices_rows(names):
    return [f"ROW {name} 1E-12 -1E-12 0 0" for name in names]


def test_rows_parse():
    rows = parse_rows("\n".join(ROWS + devices_rows(["leak", "reset"])), ["leak", "reset"])
    assert rows["vbleak"] == [pytest.approx(0.1405881)]
    assert rows["reset"] == [1e-12, -1e-12, 0, 0]
    assert rows["vrfr"] == [pytest.approx(0.0172)]
    assert rows["discharge"] == [pytest.approx(5.6e-10)]


@pytest.mark.parametrize("lines, message", [
    (ROWS + devices_rows(["leak"]), "no ROW line for reset"),
    (ROWS[:2] + devices_rows(["leak", "reset"]), "no ROW line for discharge, vrfr"),
    (["ROW vbleak $&vbleak", ROWS[1]] + devices_rows(["leak", "reset"]), "cannot read"),
    (ROWS + devices_rows(["leak", "reset"]) + ["ROW reset 0 0 0 0"], "unexpected line"),
    (ROWS + ["ROW leak 1E-12 nan 0 0"] + devices_rows(["reset"]), "not finite"),
    (ROWS + ["ROW leak 1E-12 0 0"] + devices_rows(["reset"]), "should hold 4 values"),
    (["Error: no such vector vbleak"] + ROWS + devices_rows(["leak", "reset"]), "ngspice reported"),
], ids=["missing", "no_vrfr", "unparsed", "twice", "nan", "short", "error"])
def test_rows_broken(lines, message):
    with pytest.raises(SizingError, match=message):
        parse_rows("\n".join(lines), ["leak", "reset"])


def test_missing_ngspice(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sugartile.sizing", "lif", "--out", str(tmp_path / "lif.json")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 2
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "lif.json").exists()
