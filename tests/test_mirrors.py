# ------------------------------------------------------------------
# test_mirrors.py   bias and tail mirror patterns and parameters
# ------------------------------------------------------------------

import pytest

from aloft_cells import kit
from aloft_cells.generate import make_params
from aloft_cells.layout.patterns import centroid
from aloft_cells.params import ParameterError
from aloft_cells.primitives import hbt_bias_mirror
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
