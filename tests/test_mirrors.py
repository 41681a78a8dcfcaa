# ------------------------------------------------------------------
# test_mirrors.py   bias and tail mirror patterns and parameters
# ------------------------------------------------------------------

import pytest

from aloft_cells import kit
from aloft_cells.generate import make_params
from aloft_cells.layout.patterns import centroid
from aloft_cells.params import ParameterError
from aloft_cells.primitives import hbt_bias_mirror, hvnmos_mirror_bank
from aloft_cells.primitives.hvnmos_tail_mirror import arrangement
from aloft_cells.rules.ring_and_dummy import read, region


def test_bias_mirror_reference_is_the_output_centroid():
    assert centroid(hbt_bias_mirror.PATTERN, "Q") == centroid(hbt_bias_mirror.PATTERN, "R")
    assert "".join(hbt_bias_mirror.PATTERN).count("Q") == 5


@pytest.mark.parametrize("ratio", [2, 30, 60, 100])
def test_tail_arrangement_is_common_centroid(ratio):
    rows, columns = make_params("hvnmos_tail_mirror", {"ratio": ratio}).grid()
    pattern = arrangement(ratio, rows, columns)
    assert "".join(pattern).count("O") == ratio
    assert "".join(pattern).count("R") == 1
    assert centroid(pattern, "O") == centroid(pattern, "R")


def test_tail_arrangement_turned_is_itself():
    pattern = arrangement(30, 3, 11)
    assert [row[::-1] for row in reversed(pattern)] == pattern


def test_tail_arrangements_of_the_signed_off_cells_stay_as_drawn():
    assert arrangement(30, 3, 11) == ["OOOOOOOOOOD", "OOOOOROOOOO", "DOOOOOOOOOO"]
    assert arrangement(60, 5, 13) == ["DOOOOOOOOOOOD", "OOOOOOOOOOOOO", "OOOOOOROOOOOO", "OOOOOOOOOOOOO",
                                      "DOOOOOOOOOOOD"]


# ------------------------------------------------------------------
# Mirror bank
# ------------------------------------------------------------------

BANKS = [(40, 60, 2), (30, 60, 2), (20, 4), (2, 2, 2), (10, 10), (40, 60, 2, 8), (100,)]


def bank_pattern(ratios, rows=None):
    chosen = make_params("hvnmos_mirror_bank", {"ratios": ratios, "rows": rows}).grid()
    return hvnmos_mirror_bank.arrangement(ratios, *chosen)


def spread(pattern, letters):
    """Mean squared distance from the centre, rows counted double as in the placement."""
    middle = (len(pattern) // 2, len(pattern[0]) // 2)
    found = [(r - middle[0]) ** 2 * 4 + (c - middle[1]) ** 2
             for r, row in enumerate(pattern) for c, unit in enumerate(row) if unit in letters]
    return sum(found) / len(found)


@pytest.mark.parametrize("ratios", BANKS)
def test_bank_groups_are_common_centroid_about_the_reference(ratios):
    pattern = bank_pattern(ratios)
    assert "".join(pattern).count("R") == 1
    for letter, ratio in zip(hvnmos_mirror_bank.LETTERS, ratios):
        assert "".join(pattern).count(letter) == ratio
        assert centroid(pattern, letter) == centroid(pattern, "R")
    assert [row[::-1] for row in reversed(pattern)] == pattern


@pytest.mark.parametrize("ratios", BANKS)
def test_bank_groups_spread_over_the_array(ratios):
    pattern = bank_pattern(ratios)
    letters = hvnmos_mirror_bank.LETTERS[: len(ratios)]
    every = spread(pattern, letters)
    for letter, ratio in zip(letters, ratios):
        if ratio >= 4:
            assert 0.85 * every <= spread(pattern, letter) <= 1.15 * every, (letter, pattern)


def test_spread_tells_a_group_in_the_middle_from_an_interleaved_one():
    nested = ["DDDDDDD", "D22222D", "2211122", "221R122", "2211122", "D22222D", "DDDDDDD"]
    assert centroid(nested, "1") == centroid(nested, "2") == centroid(nested, "R")
    every = spread(nested, "12")
    assert spread(nested, "1") < 0.85 * every and spread(nested, "2") > 1.15 * every


def test_bank_default_is_seven_rows_of_fifteen():
    pattern = bank_pattern((40, 60, 2))
    assert (len(pattern), len(pattern[0])) == (7, 15)
    assert "".join(pattern).count("D") == 2


def test_bank_given_rows_are_kept():
    pattern = bank_pattern((40, 60, 2), rows=3)
    assert len(pattern) == 3 and len(pattern[0]) % 2 == 1


def test_bank_ports_follow_the_groups():
    assert make_params("hvnmos_mirror_bank", {}).ports == ("ref", "out1", "out2", "out3", "vss", "vdd")
    assert make_params("hvnmos_mirror_bank", {"ratios": (8,)}).ports == ("ref", "out1", "vss", "vdd")


@pytest.mark.parametrize("cell, given, name", [
    ("hvnmos_tail_mirror", {"ratio": 31}, "ratio"),
    ("hvnmos_tail_mirror", {"ratio": 0}, "ratio"),
    ("hvnmos_tail_mirror", {"rows": 2}, "rows"),
    ("hvnmos_tail_mirror", {"length": 0.45}, "length"),
    ("hvnmos_tail_mirror", {"width": 0.2}, "width"),
    ("hvnmos_tail_mirror", {"kit": "nokit"}, "kit"),
    ("hbt_bias_mirror", {"nx": 11}, "nx"),
    ("hbt_bias_mirror", {"resistor_length": 9.0}, "resistor_length"),
    ("hbt_bias_mirror", {"resistor_width": 0.3}, "resistor_width"),
    ("hbt_bias_mirror", {"ring": {"spacing": -0.5}}, "spacing"),
    ("hbt_bias_mirror", {"kit": "nokit"}, "kit"),
    ("hvnmos_mirror_bank", {"ratios": [40, 60, 2]}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": (2,) * 10}, "ratios"),
    ("hvnmos_mirror_bank", {"width": 0.5}, "width"),
    ("hvnmos_mirror_bank", {"rows": 0}, "rows"),
    ("hvnmos_mirror_bank", {"ring": {"p_width": 0.2}}, "p_width"),
])
def test_refused(cell, given, name):
    with pytest.raises(ParameterError) as refused:
        make_params(cell, given)
    assert refused.value.name == name


@pytest.mark.parametrize("name, units", [("tail_mirror_long", 3 * 13), ("cg_pair_long", 6)])
def test_long_gate_units_keep_their_own_activ(built, name, units):
    layout = read(built[name])
    top = layout.top_cell()
    channels = region(top, kit.ACTIV) & region(top, kit.GATPOLY)
    islands = region(top, kit.ACTIV).interacting(channels)
    assert islands.count() == units


def test_bank_names_the_group_at_fault():
    with pytest.raises(ParameterError) as refused:
        make_params("hvnmos_mirror_bank", {"ratios": (40, 61, 2)})
    assert str(refused.value) == "ratios: group 2: 61 is odd; the pattern needs an even count"
