# ------------------------------------------------------------------
# test_picture.py   datasheet picture of the built vga_driver
# ------------------------------------------------------------------

import re
import subprocess
import sys

import klayout.db as db
import pytest

from aloft_cells.driver import picture
from aloft_cells.driver.schematic import OUTPUT as SCHEMATIC
from aloft_cells.driver.schematic import ROOT
from conftest import klayout_run

LARGEST = 300 * 1024


def schematic():
    """(instances, ports) of the vga_driver subcircuit in the committed schematic."""
    lines = SCHEMATIC.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt vga_driver "))
    ports = lines[start].split()[2:]
    instances = []
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line[:1] in ("x", "R"):
            instances.append(line.split()[0])
    return instances, ports


def texts(svg):
    return re.findall(r"<text\b[^>]*>([^<]*)</text>", svg)


def fails(capsys, *argv):
    code = picture.main(list(map(str, argv)))
    return code, capsys.readouterr().err


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("driver") / "vga_driver.gds"
    done = klayout_run(f"driver={path}")
    assert done.returncode == 0, done.stdout + done.stderr
    return path


@pytest.fixture(scope="module")
def drawn(gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("picture")
    first, second = folder / "first.svg", folder / "second.svg"
    assert picture.main(["--gds", str(gds), "--output", str(first)]) == 0
    assert picture.main(["--gds", str(gds), "--output", str(second)]) == 0
    return first, second


# ------------------------------------------------------------------
# Built layout
# ------------------------------------------------------------------

def test_every_instance_named_once(drawn):
    instances, _ = schematic()
    found = texts(drawn[0].read_text(encoding="utf-8"))
    assert len(instances) == 18
    for name in instances:
        assert found.count(name) == 1, name


def test_every_pin_marked(drawn):
    _, ports = schematic()
    found = texts(drawn[0].read_text(encoding="utf-8"))
    assert len(ports) == 8
    for name in ports:
        assert found.count(name) == 1, name


def test_rebuild_gives_same_file(drawn):
    first, second = drawn
    assert first.read_bytes() == second.read_bytes()


def test_file_is_small_and_says_how_it_was_made(drawn):
    svg = drawn[0].read_text(encoding="utf-8")
    assert drawn[0].stat().st_size < LARGEST
    head = svg[:600]
    assert "<!--" in head and "python -m aloft_cells.driver.picture" in head
    assert str(ROOT) not in svg and str(drawn[0].parent) not in svg
    assert any(re.fullmatch(r"vga_driver +\d+\.\d\d x \d+\.\d\d um", text) for text in texts(svg))


# ------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    output = tmp_path / "picture.svg"
    code, message = fails(capsys, "--gds", tmp_path / "absent.gds", "--output", output)
    assert code != 0 and "no GDS" in message
    assert not output.exists()


def test_missing_gds_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "aloft_cells.driver.picture", "--gds", str(tmp_path / "absent.gds"),
                           "--output", str(tmp_path / "picture.svg")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0 and done.stderr.startswith("error:")


def test_other_top_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("vga_driver_old")
    layout.write(str(tmp_path / "other.gds"))
    code, message = fails(capsys, "--gds", tmp_path / "other.gds", "--output", tmp_path / "picture.svg")
    assert code != 0 and "not vga_driver" in message


def test_unknown_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("vga_driver")
    stray = layout.create_cell("stray_block")
    stray.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(stray.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "stray.gds"))
    code, message = fails(capsys, "--gds", tmp_path / "stray.gds", "--output", tmp_path / "picture.svg")
    assert code != 0 and "stray_block" in message
