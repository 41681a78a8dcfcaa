# ------------------------------------------------------------------
# test_wide_space.py   TopMetal2 space beside a wide line (TM2.bR)
# ------------------------------------------------------------------

import re
import subprocess

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.rules import wide_space as rule
from conftest import CASES, ROOT, case, klayout_run
from test_fault_patches import copy_of_project

LAYERS = {"TopMetal1": kit.TOPMETAL1, "TopMetal2": kit.TOPMETAL2}


def draw(spec, path):
    """A cell 'case' holding the spec's boxes, [layer name, x1, y1, x2, y2] in um."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("case")
    for name, x1, y1, x2, y2 in spec["boxes"]:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", sorted(path.stem for path in (CASES / "wide_space").glob("*.json")))
def test_cases(tmp_path, name):
    spec = case(f"wide_space/{name}.json")
    gds = draw(spec, tmp_path / "case.gds")
    if spec["expect"] == "error":
        with pytest.raises(rule.RuleError):
            rule.check(gds)
        return
    findings = rule.check(gds)
    assert len(findings) == spec["expect"], findings
    if "spaces" in spec:
        spaces = [re.match(r"TopMetal2 (\d+\.\d+) um", finding).group(1) for finding in findings]
        assert spaces == spec["spaces"], findings


def test_the_built_driver_passes(driver_gds):
    assert rule.check(driver_gds) == []


def test_planted_wide_strap_is_found(tmp_path):
    copy = copy_of_project(tmp_path / "copy")
    patch = ROOT / "tests" / "faults" / "wide_strap.patch"
    done = subprocess.run(["patch", "-p1", "--fuzz=0", "--no-backup-if-mismatch", "--batch", "-i", str(patch)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    gds = tmp_path / "vga_driver.gds"
    built = klayout_run(f"driver={gds}", root=copy)
    assert built.returncode == 0 and gds.is_file(), built.stdout + built.stderr
    findings = rule.check(gds)
    assert len(findings) == 1, findings
    assert findings[0].startswith("TopMetal2 4.220 um") and "(-102.11, " in findings[0], findings


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(rule.RuleError):
        rule.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no GDS")
    with pytest.raises(rule.RuleError):
        rule.check(garbled)


def test_two_top_cells_without_a_name_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*kit.TOPMETAL2)).insert(db.DBox(0, 0, 6, 95))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(rule.RuleError):
        rule.check(path)
    assert rule.check(path, "one") == []


def test_command_line_exit_codes(tmp_path, capsys):
    good = draw(case("wide_space/space_at_limit.json"), tmp_path / "good.gds")
    bad = draw(case("wide_space/space_past_limit.json"), tmp_path / "bad.gds")
    assert rule.main([str(good)]) == 0
    assert rule.main([str(bad)]) == 1
    assert rule.main([str(good), str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert "PASS" in out and "FAIL" in out and "ERROR" in out
