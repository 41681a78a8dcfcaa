# ------------------------------------------------------------------
# test_passives.py   rppd load pair and cmim array
# ------------------------------------------------------------------

import pytest

from aloft_cells.analysis import passives
from aloft_cells.generate import make_params
from aloft_cells.layout.patterns import centroid as pattern_centroid
from aloft_cells.params import ParameterError
from aloft_cells.primitives.rppd_load_pair import interleaved, segment_length
from aloft_cells.rules import centroid, ring_and_dummy


@pytest.mark.parametrize("name, groups, count", [("rppd_load_pair", ["a1", "b1"], 4), ("rppd_load_pair", ["a2", "b2"], 4),
                                                 ("rppd_load_pair_8", ["a1", "b1"], 8)])
def test_load_pair_legs_share_a_centroid(built, name, groups, count):
    found = centroid.group_centroids(built[name], groups, "resistor")
    (first, count_1), (second, count_2) = found[groups[0]], found[groups[1]]
    assert count_1 == count_2 == count
    assert abs(first[0] - second[0]) <= 1 and abs(first[1] - second[1]) <= 1


@pytest.mark.parametrize("name, count", [("cmim_array", 8), ("cmim_array_2x4", 4)])
def test_cap_groups_share_a_centroid(built, name, count):
    found = centroid.group_centroids(built[name], ["t1", "t2"], "capacitor")
    (first, count_1), (second, count_2) = found["t1"], found["t2"]
    assert count_1 == count_2 == count
    assert abs(first[0] - second[0]) <= 1 and abs(first[1] - second[1]) <= 1


@pytest.mark.parametrize("name", ["rppd_load_pair", "rppd_load_pair_8", "cmim_array", "cmim_array_2x4"])
def test_rings_and_dummies(built, name):
    assert ring_and_dummy.check(built[name]) == []


@pytest.mark.parametrize("segments", [2, 4, 6, 8])
def test_interleaving_is_common_centroid(segments):
    pattern = [interleaved(segments)]
    assert pattern_centroid(pattern, "A") == pattern_centroid(pattern, "B")


@pytest.mark.parametrize("segments", [4, 8])
def test_interleaving_balances_the_distance_from_the_centre(segments):
    pattern = interleaved(segments)
    middle = (len(pattern) - 1) / 2
    reach = {leg: sum(abs(k - middle) for k, letter in enumerate(pattern) if letter == leg) for leg in "AB"}
    assert reach["A"] == reach["B"]


def test_default_legs_give_200_ohm_on_60_um2():
    p = make_params("rppd_load_pair", {})
    assert p.length == pytest.approx(7.115)
    assert p.segments * p.width * p.length >= 60
    assert segment_length(200, 4, 2.4) == pytest.approx(7.115)


@pytest.mark.parametrize("cell, given, name", [
    ("rppd_load_pair", {"segments": 3}, "segments"),
    ("rppd_load_pair", {"segments": 0}, "segments"),
    ("rppd_load_pair", {"width": 0.4}, "width"),
    ("rppd_load_pair", {"width": 2.405}, "width"),
    ("rppd_load_pair", {"resistance": 20, "segments": 2, "width": 0.5}, "segments"),
    ("rppd_load_pair", {"resistance": 0.5}, "resistance"),
    ("rppd_load_pair", {"kit": "nokit"}, "kit"),
    ("rppd_load_pair", {"track": 0.55}, "track"),
    ("rppd_load_pair", {"stub": 0.45}, "stub"),
    ("rppd_load_pair", {"stub": 2.45}, "stub"),
    ("rppd_load_pair", {"tall_via1": "yes"}, "tall_via1"),
    ("cmim_array", {"rows": 3}, "rows"),
    ("cmim_array", {"columns": 5}, "columns"),
    ("cmim_array", {"groups": 3}, "groups"),
    ("cmim_array", {"unit": 2.0}, "unit"),
    ("cmim_array", {"unit": 80.0}, "unit"),
    ("cmim_array", {"rows": 2, "columns": 2}, "rows"),
    ("cmim_array", {"kit": "nokit"}, "kit"),
])
def test_refused(cell, given, name):
    with pytest.raises(ParameterError) as refused:
        make_params(cell, given)
    assert refused.value.name == name


# ------------------------------------------------------------------
# Mismatch: hand values from the kit's parameters against Monte Carlo
# ------------------------------------------------------------------

def test_hand_values_from_the_kit():
    rsh, dw, dl = passives.rppd_parameters()
    assert (rsh, dw, dl) == (1.5, 0.01, 0.01)
    assert passives.cmim_parameter() == 0.01
    assert passives.resistor_sigma_pct(1.0, 1.0) == pytest.approx((1.5 ** 2 + 1 + 1) ** 0.5)
    assert passives.cap_ratio_sigma_pct(8, 9.0) == pytest.approx(2 ** 0.5 * 1 / 9 / 8 ** 0.5)


def test_load_pair_hand_against_monte_carlo(tmp_path):
    hand, simulated = passives.load_pair_against_hand(tmp_path, samples=200)
    passives.agree(hand, simulated, "load pair")


def test_cap_array_hand_against_monte_carlo(tmp_path):
    hand, simulated = passives.cap_array_against_hand(tmp_path, samples=200)
    passives.agree(hand, simulated, "capacitor array")


@pytest.mark.parametrize("hand, simulated, passes", [(1.0, 1.29, True), (1.0, 1.31, False), (1.0, 0.71, True),
                                                    (1.0, 0.69, False), (0.5, 1.0, False), (1.0, 0.5, False)])
def test_agreement_just_inside_and_past(hand, simulated, passes):
    if passes:
        passives.agree(hand, simulated, "case")
    else:
        with pytest.raises(ValueError):
            passives.agree(hand, simulated, "case")


@pytest.mark.parametrize("hand, simulated", [(0.0, 1.0), (1.0, float("nan")), (-1.0, 1.0)])
def test_agreement_refuses_unreadable_values(hand, simulated):
    with pytest.raises(ValueError):
        passives.agree(hand, simulated, "case")


def test_missing_kit_parameter_fails(monkeypatch, tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2 bn\n+smm_rsh=1.5\n.ends rppd\n")
    (tmp_path / "models" / "capacitors_mod_mismatch.lib").write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setattr(passives.spice, "models", lambda: tmp_path)
    with pytest.raises(passives.KitMismatchError):
        passives.rppd_parameters()
    with pytest.raises(passives.KitMismatchError):
        passives.cmim_parameter()
