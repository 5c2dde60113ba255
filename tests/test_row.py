from collections import Counter

import pytest

from sugartile.primitives.row import arrange


def test_two_units_each():
    assert arrange({"A": 2, "B": 2}) == ["A", "B", "B", "A"]


def test_one_unit_each():
    assert sorted(arrange({"A": 1, "B": 1})) == ["A", "B"]


def test_mirror_symmetric():
    sequence = arrange({"REF": 1, "OUT": 2})
    assert Counter(sequence) == {"REF": 1, "OUT": 2}
    assert sequence == sequence[::-1]


@pytest.mark.parametrize("units", [{"A": 1, "B": 4}, {"B": 4, "A": 1}, {"A": 2, "B": 6}, {"B": 6, "A": 2},
                                   {"REF": 1, "OUT": 2, "OUT2": 4}])
def test_unequal_counts(units):
    sequence = arrange(units)
    assert Counter(sequence) == units
    assert sequence == sequence[::-1]


def test_unequal_counts_order_free():
    assert arrange({"A": 1, "B": 4}) == arrange({"B": 4, "A": 1})
