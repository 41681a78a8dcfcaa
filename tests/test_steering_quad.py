# ------------------------------------------------------------------
# test_steering_quad.py   steering quad geometry and translation
# ------------------------------------------------------------------

import re

import pytest

from aloft_cells.primitives import hbt_steering_quad
from aloft_cells.rules import centroid, translation
from aloft_cells.rules import ring_and_dummy as ring_rule
from aloft_cells.rules.ring_and_dummy import RuleError, read
from conftest import CASES, QUADS, ROOT, case
from synthetic import moved_case

BUILT = ["hbt_steering_quad"] + [f"quad_{nx}" for nx in QUADS]
NX = {"hbt_steering_quad": 2, **{f"quad_{nx}": nx for nx in QUADS}}


# ------------------------------------------------------------------
# Generated layouts
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", BUILT)
def test_side_n_is_side_p_moved(built, name):
    assert translation.check(built[name]) == []


@pytest.mark.parametrize("name", BUILT)
def test_ring_and_end_dummies(built, name):
    assert ring_rule.check(built[name]) == []


@pytest.mark.parametrize("name", BUILT)
def test_each_emitter_net_holds_one_side(built, name):
    nx = NX[name]
    found = centroid.group_centroids(built[name], ["ep", "en"])
    (first, count_p), (second, count_n) = found["ep"], found["en"]
    assert count_p == count_n == 2 * nx
    layout = read(built[name])
    _, _, shift = translation.cores(layout.top_cell())
    assert (second[0] - first[0], second[1] - first[1]) == (shift, 0)


def test_ports_are_labelled_once_in_schematic_order(built):
    layout = read(built["hbt_steering_quad"])
    traced = centroid.Traced(layout.top_cell())
    assert all(len(traced.labels(port)) == 1 for port in hbt_steering_quad.PORTS if port not in ("vss", "vdd"))
    assert traced.labels("vss") and traced.labels("vdd")
    text = (ROOT / "schematics" / "hbt_steering_quad.spice").read_text()
    header = re.search(r"^\.subckt\s+hbt_steering_quad\s+(.*)$", text, re.M)
    assert tuple(header[1].split()) == hbt_steering_quad.PORTS


# ------------------------------------------------------------------
# Moved-shape cases: one shape, device or label moved on one side
# ------------------------------------------------------------------

@pytest.mark.parametrize("path", sorted(path.name for path in (CASES / "translation").glob("*.json")))
def test_cases(built, tmp_path, path):
    spec = case(f"translation/{path}")
    gds = moved_case(built["hbt_steering_quad"], spec, tmp_path / "case.gds")
    findings = translation.check(gds)
    assert (findings == []) == (spec["expect"] == "pass"), findings
    for expected in spec["says"]:
        assert any(expected in finding for finding in findings), (expected, findings)


def test_the_same_move_on_both_sides_passes(built, tmp_path):
    one = moved_case(built["hbt_steering_quad"], {"move": "instance", "label": "cp", "by": [0, 5]}, tmp_path / "one.gds")
    both = moved_case(one, {"move": "instance", "label": "cn", "by": [0, 5]}, tmp_path / "both.gds")
    assert translation.check(one) != []
    assert translation.check(both) == []


# ------------------------------------------------------------------
# Inputs the rule cannot judge
# ------------------------------------------------------------------

def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(RuleError):
        translation.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout")
    with pytest.raises(RuleError):
        translation.check(garbled)


def test_layout_without_a_marker_fails(built):
    with pytest.raises(RuleError, match="0 matched-group markers"):
        translation.check(built["guard_ring"])


def test_missing_port_label_fails(built, tmp_path):
    layout = read(built["hbt_steering_quad"])
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == "en":
                shape.delete()
    path = tmp_path / "no_en.gds"
    layout.write(str(path))
    with pytest.raises(RuleError, match="no label en"):
        translation.check(path)


def test_pair_is_no_quad(built):
    with pytest.raises(RuleError):
        translation.check(built["hbt_pair_abba"])


def test_command_line_exit_codes(built, tmp_path):
    assert translation.main([str(built["hbt_steering_quad"])]) == 0
    moved = moved_case(built["hbt_steering_quad"], case("translation/cn_column_right.json"), tmp_path / "moved.gds")
    assert translation.main([str(moved)]) == 1
    assert translation.main([str(tmp_path / "absent.gds")]) == 1
