# ------------------------------------------------------------------
# test_driver_layout.py   vga_driver top cell against its schematic
# ------------------------------------------------------------------

import dataclasses
import math
from collections import Counter

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.analysis import balance, gds_wiring
from aloft_cells.driver import layout, route
from aloft_cells.driver.sizes import SIZES, Resistors
from conftest import ROOT

SCHEMATIC = ROOT / "schematics" / "vga_driver.spice"
TOP = "vga_driver"

# pins that leave the block, by the side of the outline they sit on
EDGES = {"inp": "left", "inn": "left", "outp": "right", "outn": "right", "vctrl": "bottom", "iref": "bottom"}
RAILS = {"vdd": "TopMetal2", "vss": "TopMetal1"}

TAIL1 = 40 * 109e-3 * 1.0429   # mA


@pytest.fixture(scope="module")
def driver(driver_gds):
    loaded = db.Layout()
    loaded.read(str(driver_gds))
    (top,) = loaded.top_cells()
    return loaded, top


@pytest.fixture(scope="module")
def wiring(driver_gds):
    return gds_wiring.read(driver_gds)


def schematic():
    """(ports, [words]) of the vga_driver subcircuit."""
    ports, statements = balance.body(SCHEMATIC.read_text(), TOP)
    return ports, [words for _, words in statements]


def pins(loaded, top):
    """[(label, metal, box)] of every text that lies inside a pin box on its own metal."""
    found = []
    for metal, (number, _) in gds_wiring.METALS.items():
        text_index = loaded.find_layer(number, kit.TEXT)
        pin_index = loaded.find_layer(number, kit.PIN)
        if text_index is None or pin_index is None:
            continue
        boxes = [shape.bbox() for shape in top.shapes(pin_index).each() if not shape.is_text()]
        for shape in top.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            found += [(shape.text_string, metal, box) for box in boxes if box.contains(point)]
    return found


def outer_side(box, side):
    return {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}[side]


def unplaced(keys, wiring):
    """The keys that name no placed cell's labelled port and no top-cell pin."""
    found = {terminal.key for terminal in wiring.terminals}
    return [key for key in keys if tuple(key) not in found]


# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

def test_pins_are_the_schematic_ports(driver):
    loaded, top = driver
    ports, _ = schematic()
    labels = [label for label, _, _ in pins(loaded, top)]
    assert top.name == TOP
    assert Counter(labels) == Counter(ports), f"pins {sorted(labels)}, schematic ports {sorted(ports)}"


@pytest.mark.parametrize("pin, side", EDGES.items())
def test_signal_pin_sits_on_its_edge(driver, pin, side):
    loaded, top = driver
    (box,) = [box for label, _, box in pins(loaded, top) if label == pin]
    outline = top.bbox()
    if outer_side(box, side) == outer_side(outline, side):
        return
    sign = -1 if side in ("left", "bottom") else 1
    beyond = [f"{loaded.get_info(index)} {item.shape().bbox().transformed(item.trans())}"
              for index in loaded.layer_indexes() for item in top.begin_shapes_rec(index).each()
              if sign * outer_side(item.shape().bbox().transformed(item.trans()), side) > sign * outer_side(box, side)]
    pytest.fail(f"{pin}: pin box {box} is not on the {side} edge of {outline} (dbu); past it: {', '.join(beyond)}")


@pytest.mark.parametrize("pin, metal", RAILS.items())
def test_supply_pin_sits_on_its_rail(driver, pin, metal):
    loaded, top = driver
    ((found_metal, box),) = [(found, box) for label, found, box in pins(loaded, top) if label == pin]
    assert found_metal == metal
    rails = [shape.bbox() for shape in top.shapes(loaded.find_layer(*gds_wiring.METALS[metal])).each()
             if shape.bbox().contains(box.p1) and shape.bbox().contains(box.p2)]
    edges = (round(layout.EDGE_LEFT * 1000), round(layout.EDGE_RIGHT * 1000))
    assert any((rail.left, rail.right) == edges and rail.top == top.bbox().top for rail in rails), \
        f"{pin}: pin box {box} lies on no {metal} rail along the top edge"


# ------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------

def test_every_schematic_instance_is_placed_once(driver):
    loaded, top = driver
    _, statements = schematic()
    expected, loads = Counter(), []
    for words in statements:
        if words[0][0].lower() == "x":
            expected[words[-1]] += 1
        elif words[0][0].lower() == "r" and words[4:5] == ["rppd"]:
            expected[f"{kit.LIBRARY}.rppd"] += 1
            loads.append(words)
        else:
            pytest.fail(f"the schematic holds {words[0]}, which the layout check does not know")

    placed, bodies = Counter(), []
    for instance in top.each_inst():
        cell = instance.cell
        assert instance.cell_inst.size() == 1, f"{cell.name} is placed as an array"
        if cell.is_proxy():
            placed[f"{cell.library_name()}.{cell.pcell_name()}"] += 1
            bodies += list(db.Region(cell.begin_shapes_rec(loaded.layer(*kit.RES_BODY))).merged().each())
        else:
            placed[cell.name] += 1

    assert placed == expected
    assert placed["rppd_load_pair_divider"] == sum(SIZES.divider_legs) == 5

    # the load's body has the schematic's w and l
    ((_, _, _, _, _, *given),) = loads
    size = {key: float(value) for key, value in (item.split("=") for item in given)}
    (body,) = bodies
    assert body.bbox().width() * kit.DBU == pytest.approx(size["w"] * 1e6, abs=0.005)
    assert body.bbox().height() * kit.DBU == pytest.approx(size["l"] * 1e6, abs=0.005)


# ------------------------------------------------------------------
# Current and path tables
# ------------------------------------------------------------------

def test_table_keys_name_placed_ports(wiring):
    keys = list(layout.terminal_currents())
    for _, p, n, _ in layout.pair_paths():
        keys += [*p, *n]
    assert unplaced(keys, wiring) == []


@pytest.mark.parametrize("key", [("hbt_pair_abba_input", "x9"), ("nokit_cell", "e1"), (TOP, "vcc")])
def test_key_of_no_placed_port_is_found(wiring, key):
    assert unplaced([("hbt_pair_abba_input", "e1"), key], wiring) == [key]


def test_stage1_tail_by_hand():
    assert layout.currents()["tail1"] == pytest.approx(TAIL1, abs=1e-9)
    table = layout.terminal_currents()
    for port in ("e1", "e2", "c1", "c2"):
        assert table[("hbt_pair_abba_input", port)] == pytest.approx(TAIL1, abs=1e-9)


def test_changed_sizes_change_the_tables():
    changed = dataclasses.replace(SIZES, tail1=30, degeneration1=Resistors(8.0, 14.0, 4))
    assert layout.terminal_currents(changed)[("hbt_pair_abba_input", "e1")] == pytest.approx(30 * 109e-3 * 1.0429, abs=1e-9)
    assert layout.terminal_currents()[("hbt_pair_abba_input", "e1")] == pytest.approx(TAIL1, abs=1e-9)
    totals = {name: total for name, _, _, total in layout.pair_paths(changed)}
    assert totals["e1"] == 2.0
    assert {name: total for name, _, _, total in layout.pair_paths()}["e1"] == 1.0


# ------------------------------------------------------------------
# Wire widths and cut counts
# ------------------------------------------------------------------

@pytest.mark.parametrize("metal, current, width", [
    (3, 2.5 * 2.0 / 1.1, 2500),
    (3, 4.548, 2510),
    (3, TAIL1, 2510),
    (1, 1.0 * 1.0 / 1.1, 1000),
    (1, 1.0 * 1.0 / 1.1 + 1e-6, 1010),
    (7, 2.0 * 16.0 / 1.1, 2000),
    (7, 2.0 * 16.0 / 1.1 + 1e-6, 2010),
    (6, 0.0, 1640),
])
def test_width_steps_up_past_what_it_carries(metal, current, width):
    assert route.width_for(metal, current) == width


@pytest.mark.parametrize("level", [1, 2, 3, 4])
def test_cuts_step_up_past_what_they_carry(level):
    assert route.cuts_for(level, 13 * 0.4 / 1.1) == 13
    assert route.cuts_for(level, 4.72) == 13
    assert route.cuts_for(level, 4.728) == 14


@pytest.mark.parametrize("level, current, cuts", [(5, 13 * 1.4 / 1.1, 13), (5, 13 * 1.4 / 1.1 + 1e-6, 14),
                                                  (6, 10.0 / 1.1, 1), (6, 10.0 / 1.1 + 1e-6, 2), (1, 0.0, 1)])
def test_top_vias_step_up_past_what_they_carry(level, current, cuts):
    assert route.cuts_for(level, current) == cuts


@pytest.mark.parametrize("current", [-1e-6, -4.5, "4.5", None, True, math.nan, math.inf])
def test_garbled_current_fails(current):
    with pytest.raises(ValueError, match="not a current"):
        route.width_for(3, current)
    with pytest.raises(ValueError, match="not a current"):
        route.cuts_for(1, current)


def test_unknown_level_fails():
    with pytest.raises(ValueError, match="no metal"):
        route.width_for(8, 1.0)
    with pytest.raises(ValueError, match="no via level"):
        route.cuts_for(0, 1.0)

