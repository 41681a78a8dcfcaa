# ------------------------------------------------------------------
# test_centroid.py   group centroids of the generated pair
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.rules import centroid
from aloft_cells.rules.ring_and_dummy import RuleError, read
from conftest import CASES, PAIRS, case
from synthetic import centroid_case


@pytest.mark.parametrize("units, rows", PAIRS)
def test_emitter_centroids_coincide(built, units, rows):
    found = centroid.group_centroids(built[f"pair_{units}_{rows}"], ["e1", "e2"])
    (first, count_1), (second, count_2) = found["e1"], found["e2"]
    assert count_1 == count_2 == 2 * units
    assert abs(first[0] - second[0]) <= 1 and abs(first[1] - second[1]) <= 1


@pytest.mark.parametrize("units, rows", [pair for pair in PAIRS if pair[1] > 1])
def test_e2_wiring_is_e1_turned_about_the_centre(built, units, rows):
    layout = read(built[f"pair_{units}_{rows}"])
    traced = centroid.Traced(layout.top_cell(), "emitter")
    turn = db.Trans(db.Trans.R180)
    for spec in centroid.CONDUCTORS:
        shapes = {}
        for name in ("e1", "e2"):
            net = traced.l2n.probe_net(traced.layers[kit.METAL2], traced.labels(name)[0][1])
            shapes[name] = traced.l2n.shapes_of_net(net, traced.layers[spec], True).merged()
        assert (shapes["e1"].transformed(turn) ^ shapes["e2"]).is_empty(), spec


@pytest.mark.parametrize("name, units", [("hvnmos_cg_pair", 2), ("cg_pair_8", 8)])
@pytest.mark.parametrize("groups, per_unit", [(["da", "db"], 1), (["sa", "sb"], 2)])
def test_cg_pair_centroids_coincide(built, name, units, groups, per_unit):
    found = centroid.group_centroids(built[name], groups, "drain")
    (first, count_1), (second, count_2) = found[groups[0]], found[groups[1]]
    assert count_1 == count_2 == per_unit * units
    assert abs(first[0] - second[0]) <= 1 and abs(first[1] - second[1]) <= 1


@pytest.mark.parametrize("first, second", [("da", "db"), ("sa", "sb")])
def test_cg_pair_b_wiring_is_a_turned_about_the_centre(built, first, second):
    layout = read(built["cg_pair_8"])
    traced = centroid.Traced(layout.top_cell(), "drain")
    turn = db.Trans(db.Trans.R180)
    for spec in centroid.CONDUCTORS:
        shapes = {}
        for name in (first, second):
            net = traced.l2n.probe_net(traced.layers[kit.METAL2], traced.labels(name)[0][1])
            shapes[name] = traced.l2n.shapes_of_net(net, traced.layers[spec], True).merged()
        assert (shapes[first].transformed(turn) ^ shapes[second]).is_empty(), spec


@pytest.mark.parametrize("path", sorted(path.name for path in (CASES / "centroid").glob("*.json")))
def test_cases(tmp_path, path):
    spec = case(f"centroid/{path}")
    gds = centroid_case(spec, tmp_path / "case.gds")
    passed, line = centroid.check(gds, ["e1", "e2"])
    assert passed == (spec["expect"] == "pass"), line


def test_worst_pair_is_found_in_either_order(tmp_path):
    gds = centroid_case({"rows": ["ABBAABBA", "BAABBAAB"], "shift": {"B": [0, 10]}}, tmp_path / "case.gds")
    for groups in (["e1", "e2"], ["e2", "e1"]):
        passed, line = centroid.check(gds, groups)
        assert not passed and "largest offset 10.000 nm" in line


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuleError):
        centroid.check(tmp_path / "absent.gds", ["e1", "e2"])


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(RuleError):
        centroid.check(garbled, ["e1", "e2"])


def test_missing_label_fails(built):
    with pytest.raises(RuleError):
        centroid.check(built["pair_8_4"], ["e1", "e3"])


def test_command_line_exit_codes(built, tmp_path):
    assert centroid.main([str(built["pair_8_4"]), "e1", "e2"]) == 0
    gds = centroid_case(case("centroid/unbalanced.json"), tmp_path / "case.gds")
    assert centroid.main([str(gds), "e1", "e2"]) == 1
    assert centroid.main([str(tmp_path / "absent.gds"), "e1", "e2"]) == 1


@pytest.mark.parametrize("name, reach, outputs", [("hbt_bias_mirror", "collector", 5), ("hvnmos_tail_mirror", "drain", 30),
                                                  ("hvnmos_tail_mirror_60", "drain", 60)])
def test_mirror_reference_sits_on_the_output_centroid(built, name, reach, outputs):
    found = centroid.group_centroids(built[name], ["ref", "out"], reach)
    (reference, count_ref), (output, count_out) = found["ref"], found["out"]
    assert (count_ref, count_out) == (1, outputs)
    assert abs(reference[0] - output[0]) <= 1 and abs(reference[1] - output[1]) <= 1


def test_unknown_reach_fails(built):
    with pytest.raises(RuleError):
        centroid.check(built["hbt_bias_mirror"], ["ref", "out"], "gate")


@pytest.mark.parametrize("name, ratios", [("hvnmos_mirror_bank", (40, 60, 2)), ("bank_30_60_2", (30, 60, 2)),
                                          ("bank_20_4", (20, 4))])
def test_every_bank_group_sits_on_the_reference(built, name, ratios):
    groups = [f"out{number}" for number in range(1, len(ratios) + 1)]
    found = centroid.group_centroids(built[name], ["ref", *groups], "drain")
    reference, count_ref = found["ref"]
    assert count_ref == 1
    for group, ratio in zip(groups, ratios):
        point, count = found[group]
        assert count == ratio, group
        assert abs(point[0] - reference[0]) <= 1 and abs(point[1] - reference[1]) <= 1, group
    passed, line = centroid.check(built[name], ["ref", *groups], "drain")
    assert passed, line
