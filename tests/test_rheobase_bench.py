import importlib.util
import os

import pytest

from sugartile.errors import DesignError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def bench():
    spec = importlib.util.spec_from_file_location("rheobase", os.path.join(ROOT, "benches", "rheobase.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# OUTPUT FILES
def test_read_output(tmp_path):
    path = write(tmp_path, "time v(spike) v(vrest)\n0 0.01 0.16\n1e-3 0.7 0.2\n")
    assert bench().read_output(path, "v(spike)") == ([0.0, 1e-3], [0.01, 0.7])


@pytest.mark.parametrize("text", [
    "time v(vrest)\n0 0.16\n",
    "time v(spike)\n0 x\n",
    "time v(spike)\n",
    "time v(spike) v(vrest)\n0 0.1\n",
    "",
])
def test_garbled_output_fails(tmp_path, text):
    with pytest.raises(DesignError):
        bench().read_output(write(tmp_path, text), "v(spike)")


def test_missing_output_fails(tmp_path):
    with pytest.raises(DesignError):
        bench().read_output(str(tmp_path / "none.txt"), "v(spike)")


# DECISION
def test_first_past_takes_the_earliest():
    module = bench()
    assert module.first_past([0, 1, 2, 3], [0.1, 0.7, 0.2, 0.9], 0.6) == 1
    assert module.first_past([0, 1, 2, 3], [0.1, 0.2, 0.9, 0.7], 0.6) == 2
    assert module.first_past([0, 1], [0.1, 0.6], 0.6) is None


@pytest.mark.parametrize("membrane, expected", [
    (([0, 1], [0.2, 0.479]), True),
    (([0, 1], [0.2, 0.481]), False),     # within 20 mV of the membrane's 0.5 V at the onset
    (([0, 1], [0.481, 0.2]), False),     # early or late alike
])
def test_far_below(membrane, expected):
    assert bench().far_below(membrane, 0.5) is expected


@pytest.mark.parametrize("spike, expected", [(([0, 1], [0.1, 0.61]), True), (([0, 1], [0.1, 0.6]), False),
                                             (([0, 1], [0.9, 0.1]), True)])
def test_fires(spike, expected):
    assert bench().fires(spike, 0.6) is expected


# THE ROW'S RANGE
def test_row_range_of_the_locked_row():
    assert bench().row_range() == (100.0, 2000.0)


@pytest.mark.parametrize("text", [
    '[[spec]]\nname = "trip_level"\nmin = 450\nmax = 750\n',
    '[[spec]]\nname = "rheobase"\nmin = 100\n',
    '[[spec]]\nname = "rheobase"\nmin = 100\nmax = 2000\n[[spec]]\nname = "rheobase"\nmin = 1\nmax = 2\n',
    '[[spec]\nname = "rheobase"\n',
])
def test_row_range_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(DesignError):
        bench().row_range(write(tmp_path, text, "limits.toml"))


def test_row_range_without_a_file_fails(tmp_path):
    with pytest.raises(DesignError):
        bench().row_range(str(tmp_path / "none.toml"))
