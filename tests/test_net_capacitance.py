# ------------------------------------------------------------------
# test_net_capacitance.py   hand figure against the extracted net
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from aloft_cells.analysis import gds_wiring, net_capacitance
from conftest import CASES, ROOT, box, label, nm

EXTRACTED = ROOT / "build" / "extracted" / "vga_driver.spice"
CASE = CASES / "net_capacitance" / "block.spice"

M2, M3, M4, VIA2 = (10, 0), (30, 0), (50, 0), (29, 0)
M2_TEXT, M4_TEXT = (10, 25), (50, 25)

# area and edge of the kit's LEF, pF/um^2 and pF/um
SHEETS = {"Metal2": (1.81e-5, 4.47e-5), "Metal3": (1.20e-5, 4.48e-5), "Metal4": (8.94e-6, 4.50e-5)}

# bl of the case: merged L of Metal2, a Metal3 strip and an unjoined Metal4 piece with its own label
SHAPES = {"Metal2": (18.0, 30.0), "Metal3": (10.0, 22.0), "Metal4": (10.0, 14.0)}
HAND = sum((SHEETS[layer][0] * area + SHEETS[layer][1] * edge) * 1e3 for layer, (area, edge) in SHAPES.items())

# bl of the case netlist: to vss, vdd, the substrate and bd, every piece; not the capacitors inside the net
EXTRACTED_BL = 1.0 + 0.5 + 0.25 + 0.125 + 0.0625 + 0.03125
GROUND_BL = 1.0 + 0.5 + 0.0625 + 0.03125




def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    source = layout.create_cell("source")
    box(source, M2, 0, 0, 2, 1)
    label(source, M2_TEXT, "a", 1, 0.5)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(source.cell_index(), db.Trans()))

    # bl: two overlapping Metal2 boxes, up a Via2 to Metal3
    box(top, M2, 0, 0, 10, 1)
    box(top, M2, 9, 0, 12, 3)
    box(top, VIA2, 10.2, 2.2, 10.39, 2.39)
    box(top, M3, 10, 2, 11, 12)
    label(top, M2_TEXT, "bl", 5, 0.5)

    # a second bl piece, and a neighbour that must not count
    box(top, M4, 20, 0, 22, 5)
    label(top, M4_TEXT, "bl", 21, 2.5)
    box(top, M2, 0, 5, 5, 6)
    label(top, M2_TEXT, "bd", 2, 5.5)
    layout.write(str(path))
    return path


def netlist(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "block.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Figures by hand
# ------------------------------------------------------------------

def test_hand_figure_of_the_case(tmp_path):
    top, hand, parts = net_capacitance.hand(build(tmp_path / "block.gds"), "bl")
    assert top == "block"
    assert hand == pytest.approx(HAND, abs=1e-9)
    assert hand == pytest.approx(3.4918, abs=1e-9)
    assert [(part.layer, part.area, part.perimeter) for part in parts] == \
        [(layer, pytest.approx(area, abs=1e-9), pytest.approx(edge, abs=1e-9)) for layer, (area, edge) in SHAPES.items()]


def test_extracted_figure_of_the_case():
    total, ground = net_capacitance.extracted(CASE, "bl", "block")
    assert total == pytest.approx(EXTRACTED_BL, abs=1e-9)
    assert ground == pytest.approx(GROUND_BL, abs=1e-9)


def test_sheets_of_the_kit():
    sheets = net_capacitance.sheets()
    for layer, (area, edge) in SHEETS.items():
        assert (sheets[layer].area, sheets[layer].edge) == (area, edge)


# ------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passed", [(0.5, True), (0.5 - 1e-9, False), (2.0, True), (2.0 + 1e-9, False)])
def test_ratio_at_its_limits(ratio, passed):
    assert net_capacitance.within(ratio) == passed


@pytest.mark.parametrize("ratio, passed", [(0.501, True), (0.499, False), (1.999, True), (2.001, False)])
def test_case_either_side_of_a_limit(tmp_path, ratio, passed):
    ground = (HAND / ratio - (GROUND_BL - 1.0)) * 1e-15
    path = netlist(tmp_path, "Cw0 bl vss 1e-15", f"Cw0 bl vss {ground:.12e}")
    figures = net_capacitance.check(build(tmp_path / "block.gds"), path, "bl")
    assert figures.ratio == pytest.approx(ratio, rel=1e-9)
    assert figures.passed == passed


# ------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------

@pytest.mark.parametrize("old, new, says", [
    ("Cw0 bl vss 1e-15", "Cw0 bl vss 1e-1x5", "unreadable capacitor"),
    ("Cw0 bl vss 1e-15", "Cw0 bl vss", "unreadable capacitor"),
    ("Cw0 bl vss 1e-15", "Cw0 bl vss -1e-15", "unreadable capacitor"),
    (".subckt block", ".subckt nokit", "no .subckt block"),
    (".ends block", "", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, says):
    with pytest.raises(net_capacitance.CapacitanceError, match=says):
        net_capacitance.check(build(tmp_path / "block.gds"), netlist(tmp_path, old, new), "bl")


def test_net_missing_from_either_input_fails(tmp_path):
    gds = build(tmp_path / "block.gds")
    with pytest.raises(net_capacitance.CapacitanceError, match="no top-level net labelled ga"):
        net_capacitance.hand(gds, "ga")
    with pytest.raises(net_capacitance.CapacitanceError, match="net ga has no wiring capacitance"):
        net_capacitance.extracted(CASE, "ga", "block")


def test_missing_files_fail(tmp_path):
    gds = build(tmp_path / "block.gds")
    with pytest.raises(net_capacitance.CapacitanceError, match="no extracted netlist"):
        net_capacitance.check(gds, tmp_path / "absent.spice", "bl")
    with pytest.raises(gds_wiring.WiringError, match="no GDS"):
        net_capacitance.check(tmp_path / "absent.gds", CASE, "bl")


@pytest.mark.parametrize("edit, says", [
    (None, "no technology LEF"),
    (lambda text: text.replace("CAPACITANCE  CPERSQDIST 1.81E-05 ;", "", 1), "Metal2 has no CAPACITANCE CPERSQDIST"),
    (lambda text: text.replace("EDGECAPACITANCE  4.48E-05 ;", "EDGECAPACITANCE  4.48E-0x5 ;", 1),
     "Metal3: unreadable EDGECAPACITANCE"),
    (lambda text: text.replace("EDGECAPACITANCE  4.50E-05 ;", "EDGECAPACITANCE  4.50E-05 ;\n  EDGECAPACITANCE  4.6E-05 ;", 1),
     "Metal4 gives EDGECAPACITANCE 2 times"),
])
def test_missing_or_garbled_lef_fails(tmp_path, edit, says):
    lef = tmp_path / "tech.lef"
    if edit:
        text = gds_wiring.lef_path().read_text()
        lef.write_text(edit(text))
        assert lef.read_text() != text
    with pytest.raises(gds_wiring.WiringError, match=says):
        net_capacitance.check(build(tmp_path / "block.gds"), CASE, "bl", lef)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_prints_its_figures(tmp_path, capsys):
    # one more femtofarad to ground brings the case inside the limits
    path = netlist(tmp_path, "Cw0 bl vss 1e-15", "Cw0 bl vss 2e-15")
    assert net_capacitance.main([str(build(tmp_path / "block.gds")), str(path), "bl"]) == 0
    out = capsys.readouterr().out.splitlines()
    printed = {name: float(value) for name, value in (line.split(" = ") for line in out[:4])}
    assert printed == {"hand_ff": pytest.approx(HAND, abs=5e-4), "ground_ff": pytest.approx(GROUND_BL + 1, abs=5e-4),
                       "extracted_ff": pytest.approx(EXTRACTED_BL + 1, abs=5e-4),
                       "ratio": pytest.approx(HAND / (GROUND_BL + 1), abs=5e-5)}


def test_command_outside_the_limits_exits_non_zero(tmp_path, capsys):
    path = netlist(tmp_path, "Cw0 bl vss 1e-15", "Cw0 bl vss 1e-14")
    assert net_capacitance.main([str(build(tmp_path / "block.gds")), str(path), "bl"]) == 1
    assert "lies outside 0.5 to 2" in capsys.readouterr().out


def test_command_that_cannot_run_exits_non_zero(tmp_path, capsys):
    assert net_capacitance.main([str(build(tmp_path / "block.gds")), str(tmp_path / "absent.spice"), "bl"]) == 1
    captured = capsys.readouterr()
    assert "no extracted netlist" in captured.err and captured.out == ""


# ------------------------------------------------------------------
# The driver
# ------------------------------------------------------------------

def test_driver_bl_against_its_extraction(driver_gds):
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist at {EXTRACTED.relative_to(ROOT)}; run signoff extract signoff/driver.toml")
    figures = net_capacitance.check(driver_gds, EXTRACTED, "bl")
    print("\n".join(net_capacitance.lines(figures)))
    assert figures.passed, (f"bl: hand {figures.hand:.3f} fF, extracted {figures.extracted:.3f} fF "
                            f"(ground {figures.ground:.3f}, coupling {figures.extracted - figures.ground:.3f}), "
                            f"ratio {figures.ratio:.4f} outside {net_capacitance.LIMITS}")
