"""The shared common-centroid order: palindromes that keep every branch's count and spread it evenly."""

import pytest

from russet.primitives.common import centroid_order


def letters(order):
    return "".join(order)


@pytest.mark.parametrize("counts, expected", [
    ({"A": 2, "B": 2, "R": 1}, "ABRBA"),
    ({"A": 22, "R": 1}, "A" * 11 + "R" + "A" * 11),
    ({"A": 4, "R": 4}, "ARARRARA"),
    ({"A": 4, "B": 4}, "ABABBABA"),
    ({"A": 3, "R": 2}, "ARARA"),
    ({"A": 1}, "A"),
])
def test_known_orders(counts, expected):
    assert letters(centroid_order(counts)) == expected


@pytest.mark.parametrize("counts", [
    {"A": 22, "B": 22, "R": 2}, {"A": 12, "R": 1}, {"A": 6, "B": 6, "R": 3}, {"A": 2, "R": 8}, {"A": 98, "R": 2},
])
def test_every_order_is_a_palindrome_that_keeps_each_count(counts):
    order = centroid_order(counts)
    assert order == order[::-1]
    assert {branch: order.count(branch) for branch in counts} == counts


def test_units_of_two_equal_branches_alternate_in_each_half():
    order = letters(centroid_order({"A": 22, "B": 22, "R": 2}))
    assert order == "AB" * 6 + "R" + "AB" * 5 + "BA" * 5 + "R" + "BA" * 6


@pytest.mark.parametrize("counts", [{"A": 1, "R": 1}, {"A": 11, "B": 11, "R": 2}, {"A": 3, "B": 2, "R": 1}])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(ValueError, match="at most one branch with an odd unit count"):
        centroid_order(counts)
