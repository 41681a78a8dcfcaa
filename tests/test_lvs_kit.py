# ------------------------------------------------------------------
# test_lvs_kit.py   the kit's KLayout LVS runner
# ------------------------------------------------------------------

import shutil

import pytest

from aloft_cells import lvs_kit
from conftest import CASES, ROOT


def test_ring_matches(built, tmp_path):
    matched, lines = lvs_kit.run("guard_ring", built["guard_ring"], ROOT / "schematics" / "guard_ring.spice", tmp_path)
    assert matched and lines == []


def test_wrong_tap_area_differs(built, tmp_path):
    matched, lines = lvs_kit.run("guard_ring", built["guard_ring"], CASES / "lvs_kit" / "guard_ring_wrong_area.spice", tmp_path)
    assert not matched
    assert any(line.startswith("device") for line in lines)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.run("guard_ring", tmp_path / "absent.gds", ROOT / "schematics" / "guard_ring.spice", tmp_path)


def test_missing_and_garbled_database_fail(tmp_path):
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.verdict(tmp_path / "absent.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    shutil.copy(CASES / "lvs_kit" / "garbled_lvsdb.txt", garbled)
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.verdict(garbled)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.deck()
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.deck()


def test_pending_rows_are_read_by_exact_cell(tmp_path):
    pending = CASES / "lvs_kit" / "pending"
    assert lvs_kit.listed(pending, "hbt_bias_mirror") == "the kit's deck splits the emitter resistor"
    assert lvs_kit.listed(pending, "bare") == ""
    assert lvs_kit.listed(pending, "guard_ring") is None
    with pytest.raises(lvs_kit.LvsError):
        lvs_kit.listed(tmp_path / "absent", "guard_ring")


def test_a_cell_schematic_takes_the_place_of_the_pattern(built, tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    shutil.copy(built["guard_ring"], folder / "guard_ring.gds")
    arguments = ["guard_ring", "--gds", str(folder / "{cell}.gds"), "--folder", str(tmp_path / "run"),
                 "--schematic", str(CASES / "lvs_kit" / "{cell}_wrong_area.spice"), "--pending", str(CASES / "lvs_kit" / "pending")]
    assert lvs_kit.main(arguments + ["--cell-schematic", f"guard_ring={ROOT / 'schematics' / 'guard_ring.spice'}"]) == 0
    assert lvs_kit.main(arguments + ["--cell-schematic", f"guard_ring={tmp_path / 'absent.spice'}"]) == 1


@pytest.mark.parametrize("entry", ["guard_ring", "guard_ring=", "=schematics/guard_ring.spice",
                                   "hbt_pair_abba=schematics/hbt_pair_abba.spice"])
def test_a_malformed_cell_schematic_is_refused(entry):
    with pytest.raises(SystemExit):
        lvs_kit.main(["guard_ring", "--cell-schematic", entry])


def test_command_line_fails_on_an_unlisted_difference(built, tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    shutil.copy(built["guard_ring"], folder / "guard_ring.gds")
    arguments = ["guard_ring", "--gds", str(folder / "{cell}.gds"), "--folder", str(tmp_path / "run")]
    assert lvs_kit.main(arguments + ["--schematic", str(ROOT / "schematics" / "{cell}.spice")]) == 0
    wrong = ["--schematic", str(CASES / "lvs_kit" / "{cell}_wrong_area.spice")]
    assert lvs_kit.main(arguments + wrong + ["--pending", str(CASES / "lvs_kit" / "pending")]) == 1


def test_verdicts_print_in_the_order_given_whatever_finishes_first(monkeypatch, capsys):
    import time

    def fake(cell, gds, schematic, folder):
        time.sleep(0.2 if cell == "first" else 0.0)
        return (cell == "first"), ["device x / y"]

    monkeypatch.setattr(lvs_kit, "run", fake)
    monkeypatch.setattr(lvs_kit, "listed", lambda pending, cell: None)
    assert lvs_kit.main(["first", "second", "--jobs", "2"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("PASS  first") and lines[1].startswith("FAIL  second")


def test_no_deck_at_once_is_refused():
    with pytest.raises(SystemExit):
        lvs_kit.main(["guard_ring", "--jobs", "0"])
