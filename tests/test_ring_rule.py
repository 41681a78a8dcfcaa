# ------------------------------------------------------------------
# test_ring_rule.py   guard-ring and end-dummy rule
# ------------------------------------------------------------------

import pytest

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
