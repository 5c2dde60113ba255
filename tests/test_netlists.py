import re

import pytest

from sugartile import CELLS, build

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def micron(text):
    assert text.endswith("u"), f"size {text} is not in um"
    return float(text[:-1])


def parse(text):
    """Title, subckt line and devices (keyed by drain net) of a one-subckt netlist."""
    lines = [line for line in text.splitlines() if line.strip()]
    subckt = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    devices = {}
    for line in lines:
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        nodes, model = plain[1:-1], plain[-1]
        devices[nodes[0]] = dict(nodes=nodes, model=model, w=micron(values["w"]), l=micron(values["l"]),
                                 ng=int(values["ng"]))
    return lines[0], subckt, devices


def expected(kind, params):
    """Ports and devices (drain net to w, l, ng) that a catalogue entry must netlist to."""
    if kind == "pair":
        size = (params["w"], params["l"], params["fingers"])
        return ["DA", "DB", "GA", "GB", "S", "B"], {"DA": size, "DB": size}
    if kind == "mirror":
        outputs = ["OUT"] + [f"OUT{index}" for index in range(2, len(params["ratios"]) + 1)]
        devices = {"IREF": (params["w"], params["l"], params["fingers"])}
        for output, ratio in zip(outputs, params["ratios"]):
            devices[output] = (params["w"] * ratio, params["l"], params["fingers"] * ratio)
        return ["IREF", *outputs, "S", "B"], devices
    guarded = params["guarded"]
    return ["D", "G", "S", "RING"], {"D": (guarded["w"], guarded["l"], guarded["fingers"])}


@pytest.mark.parametrize("name", sorted(name for name, (kind, _) in CELLS.items()
                                       if kind in ("pair", "mirror", "guard_ring")))
def test_catalogue_netlist(name):
    kind, params = CELLS[name]
    text = build(name).spice()
    title, subckt, devices = parse(text)
    ports, sizes = expected(kind, params)

    assert title.startswith("*")
    assert subckt == [".subckt", name, *ports]
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    assert sorted(devices) == sorted(sizes)
    for drain, (w, l, ng) in sizes.items():
        device = devices[drain]
        assert device["model"] == MODELS[params["flavour"]]
        assert device["w"] == pytest.approx(w)
        assert device["l"] == pytest.approx(l)
        assert device["ng"] == ng


def test_pair_terminals():
    _, _, devices = parse(build("pair_n_wide").spice())
    assert devices["DA"]["nodes"] == ["DA", "GA", "S", "B"]
    assert devices["DB"]["nodes"] == ["DB", "GB", "S", "B"]


def test_mirror_terminals():
    _, _, devices = parse(build("mirror_p_ratio").spice())
    assert devices["IREF"]["nodes"] == ["IREF", "IREF", "S", "B"]
    assert devices["OUT2"]["nodes"] == ["OUT2", "IREF", "S", "B"]


def test_bare_guard_ring():
    ring = build("ring_alone", "guard_ring", dict(flavour="nmos", width=2.0, height=2.0))
    _, subckt, devices = parse(ring.spice())
    assert subckt == [".subckt", "ring_alone", "RING"]
    assert devices == {}


def test_write_spice(tmp_path):
    path = build("pair_p_leak").write_spice(tmp_path / "pair_p_leak.spice")
    assert open(path).read() == build("pair_p_leak").spice()
