import pytest

from sugartile import DesignError, build

KINDS = ("pair", "mirror", "guard_ring")


def params(kind, **device):
    """Parameters of one cell of the kind, with the device's w, l and fingers changed."""
    sizes = dict(w=2.0, l=0.5, fingers=2)
    sizes.update(device)
    if kind == "pair":
        return dict(flavour="nmos", **sizes)
    if kind == "mirror":
        return dict(flavour="pmos", ratios=[1, 2], **sizes)
    return dict(flavour="nmos", width=12.0, height=6.0, guarded=sizes)


def accepted(kind, values, tmp_path):
    cell = build("probe", kind, values)
    assert cell.write_spice(tmp_path / "probe.spice")
    assert cell.write_gds(tmp_path / "probe.gds")


def rejected(kind, values, tmp_path, match, kit="ihp-sg13g2"):
    netlist, layout = tmp_path / "probe.spice", tmp_path / "probe.gds"
    with pytest.raises(DesignError, match=match):
        build("probe", kind, values, kit=kit).write_spice(netlist)
    with pytest.raises(DesignError, match=match):
        build("probe", kind, values, kit=kit).write_gds(layout)
    assert not netlist.exists()
    assert not layout.exists()


# DEVICE LIMITS
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("device", [dict(w=0.3), dict(l=0.13), dict(l=10.0), dict(fingers=2)],
                         ids=["finger_0.15", "l_0.13", "l_10", "fingers_2"])
def test_limit_accepted(kind, device, tmp_path):
    accepted(kind, params(kind, **device), tmp_path)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("device, match", [
    (dict(w=0.28), "finger width"),
    (dict(w=0.2), "finger width"),
    (dict(l=0.125), "length"),
    (dict(l=10.005), "length"),
    (dict(fingers=3), "even"),
    (dict(fingers=0), "at least"),
], ids=["finger_0.14", "finger_0.1", "l_0.125", "l_10.005", "fingers_3", "fingers_0"])
def test_limit_rejected(kind, device, match, tmp_path):
    rejected(kind, params(kind, **device), tmp_path, match)


# RING INNER SIZE
@pytest.mark.parametrize("flavour, least", [("nmos", 0.78), ("pmos", 1.98)])
def test_ring_size_accepted(flavour, least, tmp_path):
    accepted("guard_ring", dict(flavour=flavour, width=least, height=least), tmp_path)


@pytest.mark.parametrize("flavour, under", [("nmos", 0.775), ("pmos", 1.975)])
@pytest.mark.parametrize("side", ["width", "height"])
def test_ring_size_rejected(flavour, under, side, tmp_path):
    values = dict(flavour=flavour, width=4.0, height=4.0)
    values[side] = under
    rejected("guard_ring", values, tmp_path, f"inner {side}")


# NOT A SIZE
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("width", ["2u", None, True, float("nan"), float("inf"), -2.0],
                         ids=["text", "none", "bool", "nan", "inf", "negative"])
def test_width_not_a_size(kind, width, tmp_path):
    rejected(kind, params(kind, w=width), tmp_path, "width")


@pytest.mark.parametrize("kind", KINDS)
def test_length_not_a_number(kind, tmp_path):
    rejected(kind, params(kind, l="0.5u"), tmp_path, "length")


# KIT AND NAMES
@pytest.mark.parametrize("kind", KINDS)
def test_unknown_kit(kind, tmp_path):
    rejected(kind, params(kind), tmp_path, "nokit", kit="nokit")


@pytest.mark.parametrize("kind", KINDS)
def test_unknown_parameter(kind, tmp_path):
    rejected(kind, dict(params(kind), m=2), tmp_path, r"\['m'\]")


def test_unknown_flavour(tmp_path):
    rejected("pair", dict(params("pair"), flavour="nfet"), tmp_path, "flavour")


# MIRROR RATIOS
def test_ratio_one_accepted(tmp_path):
    accepted("mirror", dict(params("mirror"), ratios=[1]), tmp_path)


@pytest.mark.parametrize("ratios", [[0], [-1], [2, 0], [1.5], []], ids=["zero", "negative", "second_zero",
                                                                     "fraction", "empty"])
def test_ratio_rejected(ratios, tmp_path):
    rejected("mirror", dict(params("mirror"), ratios=ratios), tmp_path, "ratio")
