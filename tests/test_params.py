# ------------------------------------------------------------------
# test_params.py   generators refuse bad parameters and write nothing
# ------------------------------------------------------------------

import pytest

from aloft_cells.generate import make_params
from aloft_cells.params import ParameterError
from conftest import klayout_build

REFUSED = [
    ("hbt_pair_abba", {"units": 0}, "units"),
    ("hbt_pair_abba", {"units": -4}, "units"),
    ("hbt_pair_abba", {"units": 2.5}, "units"),
    ("hbt_pair_abba", {"units": 8, "rows": 3}, "rows"),
    ("hbt_pair_abba", {"units": 8, "rows": 0}, "rows"),
    ("hbt_pair_abba", {"units": 2, "rows": 2}, "rows"),
    ("hbt_pair_abba", {"units": 3, "rows": 2}, "units"),
    ("hbt_pair_abba", {"units": 5, "rows": 1}, "units"),
    ("hbt_pair_abba", {"units": 3}, "units"),
    ("hbt_pair_abba", {"units": 1}, "units"),
    ("hbt_pair_abba", {"units": 4, "rows": 8}, "units per row"),
    ("hbt_pair_abba", {"nx": 0}, "nx"),
    ("hbt_pair_abba", {"nx": 11}, "nx"),
    ("hbt_pair_abba", {"ring": {"spacing": -0.1}}, "spacing"),
    ("hbt_pair_abba", {"ring": {"n_width": 0.3}}, "n_width"),
    ("hbt_pair_abba", {"ring": {"depth": 1.0}}, "depth"),
    ("hbt_pair_abba", {"kit": "nokit"}, "kit"),
    ("hbt_pair_abba", {"size": 4}, "size"),
    ("guard_ring", {"width": 0.5}, "width"),
    ("guard_ring", {"height": "ten"}, "height"),
    ("guard_ring", {"ring": {"p_width": 0.2}}, "p_width"),
    ("guard_ring", {"ring": {"spacing": -1}}, "spacing"),
    ("guard_ring", {"kit": "nokit"}, "kit"),
    ("guard_ring", {"width": 0.0, "height": 0.0}, "width"),
    ("hvnmos_tail_mirror", {"ratio": 1}, "ratio"),
    ("hvnmos_tail_mirror", {"ratio": 3}, "ratio"),
    ("hvnmos_cg_pair", {"units": 0}, "units"),
    ("hvnmos_cg_pair", {"units": 1}, "units"),
    ("hvnmos_cg_pair", {"units": 3}, "units"),
    ("hvnmos_cg_pair", {"length": 0.45}, "length"),
    ("hvnmos_cg_pair", {"length": 0.995}, "length"),
    ("hvnmos_cg_pair", {"width": 2.35}, "width"),
    ("hvnmos_cg_pair", {"kit": "nokit"}, "kit"),
    ("hvnmos_cg_pair", {"rows": 2}, "rows"),
    ("hvnmos_mirror_bank", {"ratios": (40, 61, 2)}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": (40, 0, 2)}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": (40, 2.5)}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": ()}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": 40}, "ratios"),
    ("hvnmos_mirror_bank", {"ratios": "40, 60, 2"}, "ratios"),
    ("hvnmos_mirror_bank", {"rows": 4}, "rows"),
    ("hvnmos_mirror_bank", {"length": 0.45}, "length"),
    ("hvnmos_mirror_bank", {"kit": "nokit"}, "kit"),
    ("rppd_load_pair", {"resistance": -5}, "resistance"),
    ("rppd_load_pair", {"resistance": 0.99}, "resistance"),
    ("rppd_load_pair", {"segments": 1}, "segments"),
    ("rppd_load_pair", {"segments": 3}, "segments"),
    ("cmim_array", {"rows": 2, "columns": 2}, "rows"),
    ("cmim_array", {"rows": 2, "columns": 6}, "rows"),
    ("hbt_steering_quad", {"nx": 0}, "nx"),
    ("hbt_steering_quad", {"nx": 11}, "nx"),
    ("hbt_steering_quad", {"nx": 2.5}, "nx"),
    ("hbt_steering_quad", {"nx": "2"}, "nx"),
    ("hbt_steering_quad", {"kit": "nokit"}, "kit"),
    ("hbt_steering_quad", {"units": 4}, "units"),
    ("hbt_steering_quad", {"ring": {"spacing": -0.1}}, "spacing"),
    ("hbt_steering_quad", {"ring": {"p_width": 0.2}}, "p_width"),
    ("nokit_cell", {}, "cell"),
]


@pytest.mark.parametrize("cell, given, name", REFUSED)
def test_refused_with_parameter_named(cell, given, name):
    with pytest.raises(ParameterError) as refused:
        make_params(cell, given)
    assert refused.value.name == name
    assert str(refused.value).startswith(f"{name}:")


@pytest.mark.parametrize("cell, given", [("hbt_pair_abba", {}), ("hbt_pair_abba", {"units": 48, "rows": 12}),
                                         ("hbt_pair_abba", {"units": 2}), ("guard_ring", {"width": 4.0, "height": 20.0}),
                                         ("hvnmos_cg_pair", {"width": 2.4, "length": 1.0}), ("hvnmos_cg_pair", {"units": 6}),
                                         ("hbt_steering_quad", {"nx": 1}), ("hbt_steering_quad", {"nx": 10})])
def test_accepted(cell, given):
    make_params(cell, given)


@pytest.mark.parametrize("value", [-5, 0.99])
def test_resistance_is_refused_in_ohm(value):
    with pytest.raises(ParameterError) as refused:
        make_params("rppd_load_pair", {"resistance": value})
    assert str(refused.value) == f"resistance: {value} ohm is below 1.0 ohm"


def test_least_resistance_passes_its_own_check():
    # 1 ohm is too short to draw, so the refusal moves on to the segment length
    with pytest.raises(ParameterError) as refused:
        make_params("rppd_load_pair", {"resistance": 1.0})
    assert refused.value.name == "segments"


def test_refused_cells_leave_no_file(tmp_path):
    jobs = [{"cell": cell, "params": given, "out": str(tmp_path / f"refused_{n}.gds")} for n, (cell, given, _) in enumerate(REFUSED)]
    jobs.append({"cell": "guard_ring", "out": str(tmp_path / "accepted.gds")})
    done = klayout_build(jobs)
    assert done.returncode == 1
    assert sorted(path.name for path in tmp_path.iterdir()) == ["accepted.gds"]
    for _, _, name in REFUSED:
        assert f"{name}:" in done.stderr


def test_default_rows_are_squarest_with_four_per_row():
    assert make_params("hbt_pair_abba", {}).chosen_rows() == 4
    assert make_params("hbt_pair_abba", {"units": 48}).chosen_rows() == 12
    assert make_params("hbt_pair_abba", {"units": 2}).chosen_rows() == 1


@pytest.mark.parametrize("cell", ["hbt_pair_abba", "hvnmos_cg_pair"])
@pytest.mark.parametrize("units", [1, 3, 5, 97])
def test_odd_pair_counts_name_the_allowed_ones(cell, units):
    with pytest.raises(ParameterError) as refused:
        make_params(cell, {"units": units})
    assert refused.value.name == "units" and "must be even" in str(refused.value)


@pytest.mark.parametrize("units, rows", [(2, 1), (4, 2), (6, 1), (8, 2), (48, 6)])
def test_cg_pair_rows_are_squarest_with_four_per_row(units, rows):
    assert make_params("hvnmos_cg_pair", {"units": units}).chosen_rows() == rows
