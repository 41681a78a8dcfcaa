# ------------------------------------------------------------------
# test_gds_wiring.py   top-level current density and path resistance
# ------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from aloft_cells.analysis import current_density, gds_wiring, path_resistance
from conftest import box, label, nm

PAIR = "hbt_pair_abba_input"
LOAD = "rppd_load_pair_re1"

M2, M3, VIA2 = (10, 0), (30, 0), (29, 0)
M2_TEXT, M3_TEXT = (10, 25), (30, 25)

# Metal2 and Metal3 sheet, Via2 cut, as the kit's LEF gives them
SHEET = 0.103
CUT = 20.0

# 10 mA needs 5.5 um of Metal2 or Metal3 and 28 Via2 cuts at the 1.1 margin
CURRENTS = {(PAIR, "e1"): 10, (LOAD, "a1"): 10, (PAIR, "e2"): 10, (LOAD, "b1"): 10}




def side(width=2.0, columns=4, rows=4, extra=0.0, arrays=1):
    return {"width": width, "columns": columns, "rows": rows, "extra": extra, "arrays": arrays}


def build(path, p=None, n=None, polygon=False):
    """Pair trunks e1 e2 (c1 left open) below load ports a1 b1, one wire per side from x = 0 and x = 10."""
    layout = db.Layout()
    layout.dbu = 0.001

    # pair with e2 one level down
    pair = layout.create_cell(PAIR)
    trunk = layout.create_cell("trunk")
    box(trunk, M2, 0, 0, 2, 20)
    pair.insert(db.CellInstArray(trunk.cell_index(), db.Trans(db.Vector(nm(10), 0))))
    for port, x in (("e1", 0), ("c1", 20)):
        box(pair, M2, x, 0, x + 2, 20)
    for port, x in (("e1", 0), ("e2", 10), ("c1", 20)):
        label(pair, M2_TEXT, port, x + 1, 10)

    load = layout.create_cell(LOAD)
    for port, x in (("a1", 0), ("b1", 10)):
        box(load, M3, x, 0, x + 2, 4)
        label(load, M3_TEXT, port, x + 1, 2)

    top = layout.create_cell("vga_driver")
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(load.cell_index(), db.Trans(db.Vector(0, nm(40)))))

    # Metal2 up from the trunk, Via2 where it meets Metal3, Metal3 up to the load
    for x, given in ((0, p or side()), (10, n or side())):
        width = given["width"]
        box(top, M2, x, 18, x + width, 30)
        box(top, M3, x, 28, x + width, 42 + given["extra"])
        for array in range(given["arrays"]):
            for column in range(given["columns"]):
                for row in range(given["rows"]):
                    left, bottom = x + 0.2 + 2.8 * array + 0.41 * column, 28.2 + 0.41 * row
                    box(top, VIA2, left, bottom, left + 0.19, bottom + 0.19)
    label(top, M2_TEXT, "e1p", 1, 24)

    if polygon:
        corner = [db.Point(nm(x), nm(y)) for x, y in ((30, 0), (34, 0), (34, 2), (32, 2), (32, 6), (30, 6))]
        top.shapes(layout.layer(*M2)).insert(db.Polygon(corner))
    layout.write(str(path))
    return path


def pair_path(total=10.0):
    return path_resistance.PairPath("e1", ((PAIR, "e1"), (LOAD, "a1")), ((PAIR, "e2"), (LOAD, "b1")), total)


# ------------------------------------------------------------------
# Wiring graph
# ------------------------------------------------------------------

def test_graph_of_two_sides(tmp_path):
    wiring = gds_wiring.read(build(tmp_path / "top.gds"))
    assert len(wiring.nets) == 2
    first, second = sorted(wiring.nets, key=lambda net: net.boxes[0].box)
    assert first.name == "e1p" and second.name is None
    assert sorted(terminal.title for terminal in second.terminals) == [f"{PAIR}.e2", f"{LOAD}.b1"]
    assert sorted((box.layer, box.width, box.length) for box in first.boxes) == [("Metal2", 2, 12), ("Metal3", 2, 14)]
    (array,) = first.arrays
    assert (array.layer, array.cuts) == ("Via2", 16)
    assert wiring.find((PAIR, "c1"))[0].net is None


def test_technology_of_the_kit():
    layers = gds_wiring.technology()
    assert (layers["Metal2"].resistance, layers["Metal2"].density) == (SHEET, 2.0)
    assert (layers["Via2"].resistance, layers["Via2"].density) == (CUT, 0.4)


# ------------------------------------------------------------------
# Current density
# ------------------------------------------------------------------

@pytest.mark.parametrize("p, n, worst", [
    (5.445, 5.5, 5.5 / 5.445),
    (5.5, 5.445, 5.5 / 5.445),
    (5.5, 5.5, 1.0),
])
def test_wire_width_at_the_limit(tmp_path, p, n, worst):
    gds = build(tmp_path / "top.gds", side(p, 7, 4), side(n, 7, 4))
    density = current_density.check(gds, CURRENTS)
    assert density.worst_ratio == pytest.approx(worst)
    assert density.passed == (worst == 1.0)


@pytest.mark.parametrize("p, n, passed", [((9, 3), (7, 4), False), ((7, 4), (9, 3), False), ((7, 4), (7, 4), True)])
def test_via_array_one_cut_short(tmp_path, p, n, passed):
    gds = build(tmp_path / "top.gds", side(5.5, *p), side(5.5, *n))
    density = current_density.check(gds, CURRENTS)
    assert density.passed == passed
    assert density.worst_ratio == pytest.approx(1.0 if passed else 28 / 27)


def test_parallel_arrays_share_the_current(tmp_path):
    gds = build(tmp_path / "top.gds", side(5.5, 4, 4, arrays=2), side(5.5, 7, 4))
    density = current_density.check(gds, CURRENTS)
    shared = [element for element in density.elements if element.kind == "via" and element.drawn == 16]
    assert len(shared) == 2
    assert sum(element.current for element in shared) == pytest.approx(10, rel=1e-6)
    assert all(element.current == pytest.approx(5, rel=0.05) for element in shared)
    assert density.passed


def test_parallel_arrays_one_short_of_half(tmp_path):
    gds = build(tmp_path / "top.gds", side(5.5, 3, 4, arrays=2), side(5.5, 7, 4))
    density = current_density.check(gds, CURRENTS)
    assert not density.passed
    assert density.worst.kind == "via" and density.worst.drawn == 12


@pytest.mark.parametrize("dropped, added, says", [
    ([(PAIR, "e2"), (LOAD, "b1")], {}, "no terminal in the current table"),
    ([(LOAD, "a1")], {}, "cannot balance"),
    ([], {(PAIR, "c1"): 1}, "not connected"),
    ([], {(PAIR, "x9"): 1}, "no terminal"),
])
def test_current_table_must_cover_the_layout(tmp_path, dropped, added, says):
    table = {key: value for key, value in CURRENTS.items() if key not in dropped} | added
    with pytest.raises(gds_wiring.WiringError, match=says):
        current_density.check(build(tmp_path / "top.gds"), table)


# ------------------------------------------------------------------
# Path resistance
# ------------------------------------------------------------------

def test_path_by_hand(tmp_path):
    (result,) = path_resistance.check(build(tmp_path / "top.gds"), [pair_path()])
    assert result.p.ohm == pytest.approx(SHEET * 12 / 2 + SHEET * 14 / 2 + CUT / 16, abs=1e-6)
    assert [element.layer for element, _ in result.p.elements] == ["Metal2", "Via2", "Metal3"]


@pytest.mark.parametrize("p, n, passed", [(0.98, 0, False), (0, 0.98, False), (0.96, 0, True), (0, 0.96, True)])
def test_difference_at_the_limit(tmp_path, p, n, passed):
    gds = build(tmp_path / "top.gds", side(extra=p), side(extra=n))
    (result,) = path_resistance.check(gds, [pair_path()])
    assert result.difference == pytest.approx(SHEET * max(p, n) / 2)
    assert result.passed == passed


@pytest.mark.parametrize("over, passed", [(1e-4, False), (-1e-4, True)])
def test_side_at_its_total(tmp_path, over, passed):
    hand = SHEET * 12 / 2 + SHEET * 14 / 2 + CUT / 16
    (result,) = path_resistance.check(build(tmp_path / "top.gds"), [pair_path(total=hand - over)])
    assert result.passed == passed


def test_unconnected_terminal_has_no_path(tmp_path):
    path = path_resistance.PairPath("c1", ((PAIR, "c1"), (LOAD, "a1")), ((PAIR, "e2"), (LOAD, "b1")), 10.0)
    with pytest.raises(gds_wiring.WiringError, match="not connected"):
        path_resistance.check(build(tmp_path / "top.gds"), [path])


def test_no_route_between_nets(tmp_path):
    path = path_resistance.PairPath("x", ((PAIR, "e1"), (LOAD, "b1")), ((PAIR, "e2"), (LOAD, "a1")), 10.0)
    with pytest.raises(gds_wiring.WiringError, match="no top-level route"):
        path_resistance.check(build(tmp_path / "top.gds"), [path])


# ------------------------------------------------------------------
# Missing or garbled inputs
# ------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(gds_wiring.WiringError, match="no GDS"):
        current_density.check(tmp_path / "missing.gds", CURRENTS)


def test_non_rectangular_metal_fails(tmp_path):
    with pytest.raises(gds_wiring.WiringError, match="not a rectangle"):
        gds_wiring.read(build(tmp_path / "top.gds", polygon=True))


@pytest.mark.parametrize("edit, says", [
    (None, "no technology LEF"),
    (lambda text: text.replace("RESISTANCE RPERSQ 0.103 ;", "RESISTANCE RPERSQ 0.1o3 ;", 1), "unreadable"),
    (lambda text: text.replace("LAYER TopVia2", "LAYER TopVia9").replace("END TopVia2", "END TopVia9"), "no LAYER TopVia2"),
    (lambda text: text.replace("DCCURRENTDENSITY AVERAGE 0.4 ;", "", 1), "no DCCURRENTDENSITY"),
])
def test_missing_or_garbled_lef_fails(tmp_path, edit, says):
    lef = tmp_path / "tech.lef"
    if edit:
        lef.write_text(edit(gds_wiring.lef_path().read_text()))
    with pytest.raises(gds_wiring.WiringError, match=says):
        path_resistance.check(build(tmp_path / "top.gds"), [pair_path()], lef=lef)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def currents_file(tmp_path, text=None):
    table = {}
    for (cell, port), value in CURRENTS.items():
        table.setdefault(cell, {})[port] = value
    path = tmp_path / "currents.json"
    path.write_text(text if text is not None else json.dumps({"terminals": table}))
    return path


def test_density_prints_its_figure(tmp_path, capsys):
    gds = build(tmp_path / "top.gds", side(5.5, 7, 4), side(5.5, 7, 4))
    assert current_density.main([str(gds), "--currents", str(currents_file(tmp_path))]) == 0
    assert "worst_ratio = 1" in capsys.readouterr().out.splitlines()


def test_paths_print_their_figures(tmp_path, capsys):
    paths = tmp_path / "paths.toml"
    paths.write_text('[[path]]\nname = "e1"\ntotal = 3.0\n'
                     f'p = ["{PAIR}.e1", "{LOAD}.a1"]\nn = ["{PAIR}.e2", "{LOAD}.b1"]\n')
    gds = build(tmp_path / "top.gds", side(extra=0.96))
    assert path_resistance.main([str(gds), "--paths", str(paths)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "e1_difference_mohm = 49.44" in out
    assert "e1n_ohm = 2.589" in out


@pytest.mark.parametrize("arguments, says", [
    (lambda tmp_path, gds: [str(tmp_path / "missing.gds"), "--currents", str(currents_file(tmp_path))], "no GDS"),
    (lambda tmp_path, gds: [str(gds), "--currents", str(currents_file(tmp_path, '{"terminals": {'))], "unreadable"),
    (lambda tmp_path, gds: [str(gds), "--currents", str(currents_file(tmp_path, '{"terminals": {"a": 1}}'))], "table of ports"),
    (lambda tmp_path, gds: [str(gds), "--currents", str(currents_file(tmp_path)), "--lef", str(tmp_path / "no.lef")], "LEF"),
])
def test_density_that_cannot_run_exits_non_zero(tmp_path, capsys, arguments, says):
    gds = build(tmp_path / "top.gds")
    assert current_density.main(arguments(tmp_path, gds)) != 0
    captured = capsys.readouterr()
    assert says in captured.err and captured.out == ""


# ------------------------------------------------------------------
# Pins of the top cell
# ------------------------------------------------------------------

M3_PIN, M2_PIN = (30, 2), (10, 2)
PIN_CURRENTS = {("source", "a"): 2, ("block", "p"): 2}


def pinned(path, trunk=1.1, branch=1.1, pin="inside"):
    """A child port 'a' on Metal3, a trunk up from it and a branch right to the top cell's pin 'p'."""
    layout = db.Layout()
    layout.dbu = 0.001
    source = layout.create_cell("source")
    box(source, M3, 0, 0, 4, 2)
    label(source, M3_TEXT, "a", 2, 1)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(source.cell_index(), db.Trans()))

    box(top, M3, 1, 1, 1 + trunk, 10)
    box(top, M3, 1 + trunk, 8, 14, 8 + branch)
    box(top, M2_PIN if pin == "other metal" else M3_PIN, 13, 8, 14, 8 + branch)
    label(top, M3_TEXT, "p", 8 if pin == "outside" else 13.5, 8 + branch / 2)
    layout.write(str(path))
    return path


def test_top_pin_is_a_terminal(tmp_path):
    wiring = gds_wiring.read(pinned(tmp_path / "top.gds"))
    (pin,) = wiring.find(("block", "p"))
    (port,) = wiring.connected(("source", "a"))
    assert pin.title == "block.p"
    assert pin.net is port.net and pin.net.name == "p"


@pytest.mark.parametrize("trunk, branch, worst", [(1.1, 1.1, 1.0), (1.095, 1.1, 1.1 / 1.095), (1.1, 1.095, 1.1 / 1.095)])
def test_top_pin_carries_its_current(tmp_path, trunk, branch, worst):
    density = current_density.check(pinned(tmp_path / "top.gds", trunk, branch), PIN_CURRENTS)
    assert density.worst_ratio == pytest.approx(worst)
    assert density.passed == (worst == 1.0)
    assert [element.current for element in density.elements if element.kind == "box"] == pytest.approx([2, 2])


@pytest.mark.parametrize("pin", ["outside", "other metal"])
def test_label_off_a_pin_box_is_no_terminal(tmp_path, pin):
    gds = pinned(tmp_path / "top.gds", pin=pin)
    with pytest.raises(gds_wiring.WiringError, match="no terminal block.p"):
        gds_wiring.read(gds).find(("block", "p"))
    with pytest.raises(gds_wiring.WiringError, match="no terminal block.p"):
        current_density.check(gds, PIN_CURRENTS)
    with pytest.raises(gds_wiring.WiringError, match="cannot balance"):
        current_density.check(gds, {("source", "a"): 2})


# ------------------------------------------------------------------
# A port carried through the child's own stack
# ------------------------------------------------------------------

VIA3, M4, VIA4, M5 = (49, 0), (50, 0), (66, 0), (67, 0)
M5_PIN, M5_TEXT = (67, 2), (67, 25)


def cuts(cell, layer, left, bottom, columns=2, rows=2):
    for column in range(columns):
        for row in range(rows):
            x, y = left + 0.41 * column, bottom + 0.41 * row
            box(cell, layer, x, y, x + 0.19, y + 0.19)


def stacked(path, dropped=()):
    """Child port 'a' labelled on a Metal2 trunk, a Via2 and Via3 stack up to a Metal4 pad, and a top-level
    Via4 array on the pad with Metal5 to the top cell's pin 'p'."""
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("stacked")
    box(child, M2, 0, 0, 2, 10)
    label(child, M2_TEXT, "a", 1, 5)
    for layer, metal in ((VIA2, M3), (VIA3, M4)):
        if layer not in dropped:
            cuts(child, layer, 0.5, 8.5)
        box(child, metal, 0, 8, 2, 10)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    cuts(top, VIA4, 0.5, 8.5)
    box(top, M5, 0, 8, 2, 20)
    box(top, M5_PIN, 0, 19, 2, 20)
    label(top, M5_TEXT, "p", 1, 19.5)
    layout.write(str(path))
    return path


def test_child_stack_carries_its_port_up(tmp_path):
    gds = stacked(tmp_path / "top.gds")
    (port,) = gds_wiring.read(gds).connected(("stacked", "a"))
    assert [array.layer for array in port.net.arrays] == ["Via4"]
    assert current_density.check(gds, {("stacked", "a"): 1, ("block", "p"): 1}).passed


@pytest.mark.parametrize("dropped", [(VIA2,), (VIA3,), (VIA2, VIA3)])
def test_broken_child_stack_leaves_the_port_open(tmp_path, dropped):
    gds = stacked(tmp_path / "top.gds", dropped)
    with pytest.raises(gds_wiring.WiringError, match="stacked.a is not connected"):
        gds_wiring.read(gds).connected(("stacked", "a"))
    with pytest.raises(gds_wiring.WiringError, match="stacked.a is not connected"):
        current_density.check(gds, {("stacked", "a"): 1, ("block", "p"): 1})


# ------------------------------------------------------------------
# Arrays in parallel
# ------------------------------------------------------------------

def arrays(path, first, second, shared=True):
    """Two Via2 arrays of first and second cuts from child port 'a' up to Metal3 and on to the pin 'p'.

    Shared: one Metal3 box 2 x 10 um over both. Otherwise a 2 x 6 um stub over each, joined by a
    2 x 10 um bar that holds the pin.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    source = layout.create_cell("source")
    box(source, M2, 0, 0, 10, 2)
    label(source, M2_TEXT, "a", 5, 1)
    top = layout.create_cell("block")
    top.insert(db.CellInstArray(source.cell_index(), db.Trans()))
    cuts(top, VIA2, 0.4, 0.9, first, 1)
    cuts(top, VIA2, 4.4, 0.9, second, 1)
    if shared:
        box(top, M3, 0, 0, 10, 2)
        box(top, M3_PIN, 9, 0, 10, 2)
        label(top, M3_TEXT, "p", 9.5, 1)
    else:
        box(top, M3, 0, 0, 2, 6)
        box(top, M3, 4, 0, 6, 6)
        box(top, M3, 0, 6, 10, 8)
        box(top, M3_PIN, 9, 6, 10, 8)
        label(top, M3_TEXT, "p", 9.5, 7)
    layout.write(str(path))
    return path


def arrays_path():
    return path_resistance.PairPath("a", (("source", "a"), ("block", "p")), (("source", "a"), ("block", "p")), 100.0)


@pytest.mark.parametrize("first, second", [(2, 2), (2, 3), (3, 2)])
def test_arrays_on_one_port_and_one_box_count_together(tmp_path, first, second):
    gds = arrays(tmp_path / "top.gds", first, second)
    wiring = gds_wiring.read(gds)
    assert sorted(path_resistance.parallel_cuts(wiring).values()) == [first + second] * 2
    (result,) = path_resistance.check(gds, [arrays_path()])
    assert result.p.ohm == pytest.approx(CUT / (first + second) + SHEET * 10 / 2, abs=1e-9)


@pytest.mark.parametrize("first, second", [(2, 2), (2, 3), (3, 2)])
def test_arrays_under_different_boxes_stay_apart(tmp_path, first, second):
    gds = arrays(tmp_path / "top.gds", first, second, shared=False)
    wiring = gds_wiring.read(gds)
    assert sorted(path_resistance.parallel_cuts(wiring).values()) == sorted([first, second])
    (result,) = path_resistance.check(gds, [arrays_path()])
    assert result.p.ohm == pytest.approx(CUT / max(first, second) + SHEET * 6 / 2 + SHEET * 10 / 2, abs=1e-9)
