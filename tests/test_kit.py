import pytest

from sugartile import DesignError
from sugartile import kit as kits


def test_rule():
    assert kits.load().rule("M1_b") == pytest.approx(0.18)


def test_layer():
    assert kits.load().layer("Metal1", "drawing") == (8, 0)


def test_device_limit():
    assert kits.load().device_limit("nmos_minW") == pytest.approx(0.15)


def test_unknown_kit():
    with pytest.raises(DesignError, match="nokit"):
        kits.Kit("nokit")


def test_unknown_layer():
    with pytest.raises(DesignError, match="Metal9"):
        kits.load().layer("Metal9")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kits, "_loaded", {})
    with pytest.raises(DesignError, match="PDK_ROOT"):
        kits.load()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kits, "_loaded", {})
    with pytest.raises(DesignError, match="kit file missing"):
        kits.load()
