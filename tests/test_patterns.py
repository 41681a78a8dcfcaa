# ------------------------------------------------------------------
# test_patterns.py   A B B A placement patterns
# ------------------------------------------------------------------

import pytest

from aloft_cells.layout.patterns import SWAP, allowed_rows, centroid, pair_rows
from aloft_cells.params import ParameterError


@pytest.mark.parametrize("units", [2, 4, 6, 8, 12, 16, 24, 48])
def test_every_allowed_pattern_is_common_centroid(units):
    for rows in allowed_rows(units):
        pattern = pair_rows(units, rows)
        assert sum(row.count("A") for row in pattern) == units
        assert centroid(pattern, "A") == centroid(pattern, "B")


@pytest.mark.parametrize("units, rows", [(4, 2), (8, 4), (48, 12), (4, 4)])
def test_bottom_half_is_the_top_turned_with_groups_exchanged(units, rows):
    pattern = pair_rows(units, rows)
    turned = ["".join(SWAP[unit] for unit in reversed(row)) for row in reversed(pattern)]
    assert turned == pattern


def test_rows_alternate_abba_and_baab():
    assert pair_rows(8, 4) == ["ABBA", "BAAB", "ABBA", "BAAB"]
    assert pair_rows(2, 1) == ["ABBA"]


def test_repeated_rows_where_the_length_allows():
    assert pair_rows(8, 4, repeat=True) == ["ABBA", "ABBA", "BAAB", "BAAB"]
    assert pair_rows(12, 4, repeat=True) == ["ABBAAB", "BAABBA", "BAABBA", "ABBAAB"]


@pytest.mark.parametrize("units", [2, 4, 6, 8, 12, 16, 24, 48])
def test_every_repeated_pattern_is_common_centroid(units):
    for rows in allowed_rows(units):
        pattern = pair_rows(units, rows, repeat=True)
        assert centroid(pattern, "A") == centroid(pattern, "B")


@pytest.mark.parametrize("units, rows", [(2, 2), (8, 3), (6, 2), (3, 1), (4, 16)])
def test_refused(units, rows):
    with pytest.raises(ParameterError):
        pair_rows(units, rows)


def test_centroid_of_a_missing_group_is_an_error():
    with pytest.raises(ValueError):
        centroid(["AAAA"], "B")
