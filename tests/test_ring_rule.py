# ------------------------------------------------------------------
# test_ring_rule.py   guard-ring and end-dummy rule
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.rules import ring_and_dummy as rule
from conftest import CASES, case
from synthetic import ring_case


@pytest.mark.parametrize("path", sorted(path.name for path in (CASES / "ring_rule").glob("*.json")))
def test_cases(tmp_path, path):
    spec = case(f"ring_rule/{path}")
    gds = ring_case(spec, tmp_path / "case.gds")
    if spec["expect"] == "error":
        with pytest.raises(rule.RuleError):
            rule.check(gds)
        return
    findings = rule.check(gds)
    assert len(findings) == len(spec["expect"]), findings
    for expected, found in zip(spec["expect"], findings):
        assert expected in found


def test_generated_pair_passes(built):
    assert rule.check(built["hbt_pair_abba"]) == []
    assert rule.check(built["pair_48_12"]) == []


def test_ring_without_a_group_marker_fails(built):
    with pytest.raises(rule.RuleError):
        rule.check(built["guard_ring"])


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(rule.RuleError):
        rule.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no GDS")
    with pytest.raises(rule.RuleError):
        rule.check(garbled)


def test_command_line_exit_codes(built, tmp_path):
    assert rule.main([str(built["hbt_pair_abba"])]) == 0
    assert rule.main([str(built["guard_ring"])]) == 1
    gap = ring_case(case("ring_rule/gap.json"), tmp_path / "gap.gds")
    assert rule.main([str(gap)]) == 1


# ------------------------------------------------------------------
# Primitives placed in a block
# ------------------------------------------------------------------

def block(path, placements):
    """A top cell 'block' that places each (GDS, rotation) turned by rotation x 90 degrees, side by side."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell("block")
    x = 0
    for gds, rotation in placements:
        source = db.Layout()
        source.read(str(gds))
        child = layout.cell(source.top_cell().name)
        if child is None:
            child = layout.create_cell(source.top_cell().name)
            child.copy_tree(source.top_cell())
        box = child.bbox().transformed(db.Trans(rotation, False, 0, 0))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, x - box.left, -box.bottom)))
        x += box.width() + 10000
    layout.write(str(path))
    return path


@pytest.mark.parametrize("rotations", [(1,), (2,), (1, 2)])
def test_turned_pair_in_a_block_passes(built, tmp_path, rotations):
    gds = block(tmp_path / "block.gds", [(built["hbt_pair_abba"], rotation) for rotation in rotations])
    assert rule.check(gds) == []


@pytest.mark.parametrize("rotation", [1, 2])
def test_turned_cell_without_ring_in_a_block_fails(tmp_path, rotation):
    no_ring = ring_case(case("ring_rule/no_ring.json"), tmp_path / "no_ring.gds")
    findings = rule.check(block(tmp_path / "block.gds", [(no_ring, rotation)]))
    assert len(findings) == 1 and findings[0].startswith("case: ") and "has no p+ ring around it" in findings[0]


@pytest.mark.parametrize("order", [1, -1])
def test_block_names_the_failing_cell_in_either_order(built, tmp_path, order):
    no_ring = ring_case(case("ring_rule/no_ring.json"), tmp_path / "no_ring.gds")
    gds = block(tmp_path / "block.gds", [(built["hbt_pair_abba"], 1), (no_ring, 2)][::order])
    findings = rule.check(gds)
    assert len(findings) == 1 and findings[0].startswith("case: ")


def test_block_without_any_marker_fails(built, tmp_path):
    gds = block(tmp_path / "block.gds", [(built["guard_ring"], 1), (built["guard_ring"], 2)])
    with pytest.raises(rule.RuleError, match="block and its subcells have no matched-group marker"):
        rule.check(gds)
