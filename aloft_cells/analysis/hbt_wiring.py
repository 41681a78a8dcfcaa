# ------------------------------------------------------------------
# hbt_wiring.py   wiring resistance inside the HBT-only primitives
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from .. import kit
from ..driver import cells as sized
from ..driver import schematic
from ..driver.schematic import ROOT
from ..driver.sizes import SIZES, Sizes
from ..layout.npn import Unit
from . import gds_wiring
from .gds_wiring import METALS, VIAS, WiringError

COMMAND = "python -m aloft_cells.analysis.hbt_wiring"
FOLDER = ROOT / "build" / "gds" / "driver"
DRIVER = ROOT / "build" / "gds" / "vga_driver.gds"
MAGIC_TECH = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")

DEVICE = re.compile(r"npn13G2(\$\d+)?")
KINDS = {"c": "collector", "b": "base", "e": "emitter"}
REFERENCES = ("pin", "driver", "label")
INSTANCES = ("xin", "xquad", "xstage2")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CellWiringError(WiringError):
    pass


# ------------------------------------------------------------------
# Sides and partners of each generator
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    sides: dict        # {emitter port: side}, first side first
    partners: tuple    # ((port of the first side, port of the second side), ...)

    def name(self, first, second):
        if first == second:
            return first
        if first[:-1] == second[:-1]:
            return first[:-1]
        return first + second


PLANS = {
    "hbt_pair_abba":     Plan({"e1": "1", "e2": "2"}, (("e1", "e2"), ("c1", "c2"), ("b1", "b2"))),
    "hbt_steering_quad": Plan({"ep": "p", "en": "n"},
                              (("ep", "en"), ("cp", "cn"), ("dump", "dump"), ("bl", "bl"), ("bd", "bd"))),
}


# ------------------------------------------------------------------
# Sheet and cut resistances
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Rules:
    name: str
    sheet: dict        # ohm a square, by metal
    cut: dict          # ohm a cut, by via layer


def lef_rules(lef=None):
    layers = gds_wiring.technology(lef)
    return Rules("lef", {name: layers[name].resistance for name in METALS},
                 {name: layers[name].resistance for name in VIAS})


def magic_rules(tech=None):
    """Metal and via resistances of the nominal variant of Magic's extract tech.

    Magic gives metals in milliohm a square and contacts in milliohm, read
    here as a cut; metalN and viaN count up in the order of METALS and VIAS.
    """
    if tech is None:
        try:
            tech = kit.kit_path(*MAGIC_TECH)
        except kit.KitError as error:
            raise CellWiringError(f"no Magic extract tech: {error}") from None
    path = Path(tech)
    if not path.is_file():
        raise CellWiringError(f"no Magic extract tech at {path}")

    # The resistances sit in the block of 'variants' lines that names the
    # default variant (); the corner variants that follow hold other values.
    chosen, sheet, cut = False, {}, {}
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            chosen = "()" in "".join(words[1:]).split(",")
            continue
        if words[0] in ("end", "style"):
            chosen = False
            continue
        if not chosen or len(words) != 3:
            continue
        metal = re.fullmatch(r"\(allm(\d)\)/metal(\d)", words[1])
        via = re.fullmatch(r"via(\d)", words[1])
        if words[0] == "resist" and metal and metal[1] == metal[2]:
            table, number = sheet, int(metal[1])
            names = list(METALS)
        elif words[0] == "contact" and via:
            table, number = cut, int(via[1])
            names = list(VIAS)
        else:
            continue
        if not re.fullmatch(NUMBER, words[2]) or not 0 < number <= len(names):
            raise CellWiringError(f"{path.name}: unreadable line '{line.strip()}'")
        name = names[number - 1]
        if name in table:
            raise CellWiringError(f"{path.name}: {words[1]} is given twice in the default variant")
        table[name] = float(words[2]) / 1000
    missing = [name for name in METALS if name not in sheet] + [name for name in VIAS if name not in cut]
    if missing:
        raise CellWiringError(f"{path.name}: the default variant gives no resistance of {', '.join(missing)}")
    return Rules("magic", sheet, cut)


# ------------------------------------------------------------------
# Devices, ports and landings of a cell
# ------------------------------------------------------------------

@dataclass(eq=False)
class Device:
    place: tuple           # um, centre of the instance
    terminals: dict        # {kind: (metal, db.Box)}
    nodes: dict = field(default_factory=dict)


def devices(layout, top):
    """Every npn13G2 instance of the cell, with its collector, base and emitter metal."""
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        if not DEVICE.fullmatch(cell.name):
            continue
        try:
            unit = Unit.read(cell)
        except kit.KitError as error:
            raise CellWiringError(f"{top.name}: {cell.name}: {error}") from None
        back = db.Trans(unit.centre.x, unit.centre.y)
        local = {"c": ("Metal1", unit.collector.transformed(back)), "b": ("Metal1", unit.base.transformed(back)),
                 "e": ("Metal2", unit.emitter.transformed(back))}
        for trans in instance.cell_inst.each_cplx_trans():
            centre = cell.bbox().transformed(trans).center()
            found.append(Device((centre.x * layout.dbu, centre.y * layout.dbu),
                                {kind: (metal, box.transformed(trans)) for kind, (metal, box) in local.items()}))
    return sorted(found, key=lambda device: (device.place[1], device.place[0]))


def ports(layout, top):
    """{port: (metal, pin box, label point)} of every label that stands in a pin box of its metal."""
    found = {}
    for metal, (number, _) in METALS.items():
        text_index = layout.find_layer(number, kit.TEXT)
        pin_index = layout.find_layer(number, kit.PIN)
        if text_index is None or pin_index is None:
            continue
        pins = [shape.bbox() for shape in top.shapes(pin_index).each() if not shape.is_text()]
        for shape in top.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [box for box in pins if box.contains(point)]
            if not under:
                continue
            name = shape.text_string
            if name in found:
                raise CellWiringError(f"{top.name}: port {name} is labelled twice")
            found[name] = (metal, under[0], point)
    return found


def check_cuts(layout, top):
    """Every cut a square, and of the kit's size on Via1 to Via4, so a misdrawn via layer is never read as cuts."""
    size = round(kit.RULES["Vx.a"] / layout.dbu)
    for name, (spec, below, above) in VIAS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        sized_cut = name in ("Via1", "Via2", "Via3", "Via4")
        for polygon in db.Region(top.shapes(index)).merged().each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != box.height() or (sized_cut and box.width() != size):
                where = gds_wiring.place(gds_wiring.microns(box, layout.dbu))
                shape = f"a {kit.RULES['Vx.a']} um cut" if sized_cut else "a square cut"
                raise CellWiringError(f"{top.name}: the {name} shape at {where} is not {shape}")


def placed_once(layout, top, cell_name, driver):
    placed = [instance for instance in top.each_inst() if instance.cell.name == cell_name]
    if len(placed) != 1 or placed[0].size() != 1:
        count = sum(instance.size() for instance in placed)
        raise CellWiringError(f"{Path(driver).name} places {cell_name} {count} times, once is needed")
    return placed[0]


def region_of(layout, spec, holder):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(holder.shapes(index))


def landings(driver, cell_name):
    """({metal: [db.Box]}, outline) in the cell's frame, where the driver's own wiring meets the cell's metal.

    A same-metal overlap counts as a landing, and so does a top-level via
    array whose cuts stand on the cell's metal from above or below.
    """
    layout, top = gds_wiring.load(driver)
    instance = placed_once(layout, top, cell_name, driver)
    cell = instance.cell
    inverse = instance.cplx_trans.inverted()
    reach = round(gds_wiring.ARRAY_GAP / 2 / layout.dbu)
    found = {}
    for metal, spec in METALS.items():
        mine = region_of(layout, spec, cell).merged()
        if mine.is_empty():
            continue
        wiring = region_of(layout, spec, top).transformed(inverse)
        boxes = [polygon.bbox() for polygon in (mine & wiring).merged().each()]
        for via, (cut_spec, below, above) in VIAS.items():
            if metal not in (below, above):
                continue
            cuts = region_of(layout, cut_spec, top).transformed(inverse)
            for array in cuts.sized(reach).merged().each():
                standing = cuts.interacting(db.Region(array)).interacting(mine)
                if not standing.is_empty():
                    boxes.append(standing.bbox())
        if boxes:
            found[metal] = boxes
    if not found:
        raise CellWiringError(f"no wiring of {Path(driver).name} lands on {cell_name}")
    return found, cell.bbox()


def net_labels(layout, top):
    """{text: (metal, point)} of the top cell's own labels; a name given twice fails."""
    found = {}
    for metal, (number, _) in METALS.items():
        index = layout.find_layer(number, kit.TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if shape.text_string in found:
                raise CellWiringError(f"{top.name}: net {shape.text_string} is labelled twice")
            found[shape.text_string] = (metal, db.Point(shape.text.x, shape.text.y))
    return found


def cross_section(region, point):
    """The box across the wire of a merged region at a point: the shorter of its two cuts through the point."""
    under = [polygon for polygon in region.each() if polygon.inside(point)]
    if not under:
        return None
    polygon = db.Region(under[0])
    bound = under[0].bbox()
    thin = 5
    found = []
    for strip in (db.Box(bound.left, point.y - thin, bound.right, point.y + thin),
                  db.Box(point.x - thin, bound.bottom, point.x + thin, bound.top)):
        pieces = [piece.bbox() for piece in (polygon & db.Region(strip)).each() if piece.bbox().contains(point)]
        found += pieces[:1]
    return min(found, key=lambda box: max(box.width(), box.height()), default=None)


def flatten(driver, placement):
    """(layout, cell, trans, labels, metals): the cell and the driver's wiring of its signal nets, driver frame.

    The driver's wiring is kept only where it reaches a signal net's label,
    so the supply rails do not enter the mesh.
    """
    layout, top = gds_wiring.load(driver)
    instance = placed_once(layout, top, placement.cell, driver)
    cell, trans = instance.cell, instance.cplx_trans
    labels = net_labels(layout, top)

    metals = {name: (region_of(layout, spec, top) + region_of(layout, spec, cell).transformed(trans)).merged()
              for name, spec in METALS.items()}
    cuts = {name: region_of(layout, spec, top) + region_of(layout, spec, cell).transformed(trans)
            for name, (spec, below, above) in VIAS.items()}
    # signal nets grown from their labels
    grown = {name: db.Region() for name in METALS}
    for port, net in placement.nets.items():
        if net in SUPPLIES or port not in placement.kinds:
            continue
        if net not in labels:
            raise CellWiringError(f"{Path(driver).name} has no label {net}")
        metal, point = labels[net]
        grown[metal] += metals[metal].interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    changed = True
    while changed:
        changed = False
        for via, (spec, below, above) in VIAS.items():
            landed = cuts[via].interacting(grown[below]) + cuts[via].interacting(grown[above])
            for metal in (below, above):
                more = metals[metal].interacting(landed) - grown[metal]
                if not more.is_empty():
                    grown[metal] = (grown[metal] + more).merged()
                    changed = True

    # the flat cell
    flat = layout.create_cell(f"{placement.cell}_flat")
    for name, spec in METALS.items():
        keep = grown[name] + region_of(layout, spec, cell).transformed(trans)
        flat.shapes(layout.layer(*spec)).insert(keep.merged())
    for name, (spec, below, above) in VIAS.items():
        keep = cuts[name].interacting(grown[below]) + cuts[name].interacting(grown[above])
        keep += region_of(layout, spec, cell).transformed(trans)
        flat.shapes(layout.layer(*spec)).insert(keep.merged())
    for child in cell.each_inst():
        if DEVICE.fullmatch(child.cell.name):
            for placed in child.cell_inst.each_cplx_trans():
                flat.insert(db.CellInstArray(child.cell_index, trans * placed))
    return layout, flat, trans, labels, metals


# ------------------------------------------------------------------
# Resistor mesh
# ------------------------------------------------------------------

@dataclass(eq=False)
class Spot:
    """A region held at one potential: a device terminal, a pin, a landing or one face of a via array."""
    box: db.Box
    node: int
    title: str
    terminal: bool = False
    cells: int = 0
    shapes: set = field(default_factory=set)


class Spots:
    """The spots of one metal, found by the square buckets they cover."""

    BUCKET = 5000   # nm

    def __init__(self):
        self.buckets = {}

    def keys(self, box):
        size = self.BUCKET
        for i in range(box.left // size, box.right // size + 1):
            for j in range(box.bottom // size, box.top // size + 1):
                yield i, j

    def append(self, spot):
        for key in self.keys(spot.box):
            self.buckets.setdefault(key, []).append(spot)

    def near(self, box):
        found = {}
        for key in self.keys(box):
            for spot in self.buckets.get(key, ()):
                found[id(spot)] = spot
        return list(found.values())


class Mesh:
    def __init__(self):
        self.parent = []
        self.resistors = []          # (node, node, ohm)

    def node(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def root(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[max(first, second)] = min(first, second)

    def resistor(self, first, second, ohm):
        if ohm <= 0:
            self.join(first, second)
        else:
            self.resistors.append((first, second, ohm))


def lines_of(polygon, spots):
    """Sorted x and y grid lines: the polygon's corners and the edges of the spots over it."""
    bound = polygon.bbox()
    xs, ys = {bound.left, bound.right}, {bound.bottom, bound.top}
    for point in polygon.each_point_hull():
        xs.add(point.x)
        ys.add(point.y)
    for hole in range(polygon.holes()):
        for point in polygon.each_point_hole(hole):
            xs.add(point.x)
            ys.add(point.y)
    for spot in spots:
        for x in (spot.box.left, spot.box.right):
            if bound.left < x < bound.right:
                xs.add(x)
        for y in (spot.box.bottom, spot.box.top):
            if bound.bottom < y < bound.top:
                ys.add(y)
    return sorted(xs), sorted(ys)


def mesh_polygon(mesh, polygon, sheet, spots, shape):
    """Cells of one merged polygon on the grid of its corners and spots, each a node.

    A cell under a spot joins the spot's node and adds no resistance of its
    own; two neighbouring cells are joined through half of each one's length
    along the current at the sheet resistance.  Returns one of its nodes.
    """
    bound = polygon.bbox()
    over = [spot for spot in spots.near(bound) if spot.box.overlaps(bound)]
    xs, ys = lines_of(polygon, over)
    first = None
    box_like = polygon.is_box()
    columns, rows = len(xs) - 1, len(ys) - 1
    nodes = [[None] * rows for _ in range(columns)]
    held = [[False] * rows for _ in range(columns)]
    for i in range(columns):
        for j in range(rows):
            centre = db.Point((xs[i] + xs[i + 1]) // 2, (ys[j] + ys[j + 1]) // 2)
            if not box_like and not polygon.inside(centre):
                continue
            nodes[i][j] = mesh.node()
            first = nodes[i][j] if first is None else first
            for spot in over:
                if spot.box.contains(centre):
                    mesh.join(nodes[i][j], spot.node)
                    held[i][j] = True
                    spot.cells += 1
                    spot.shapes.add(shape)

    for i in range(columns):
        for j in range(rows):
            if nodes[i][j] is None:
                continue
            width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
            if i + 1 < columns and nodes[i + 1][j] is not None:
                along = (0 if held[i][j] else width / 2) + (0 if held[i + 1][j] else (xs[i + 2] - xs[i + 1]) / 2)
                mesh.resistor(nodes[i][j], nodes[i + 1][j], sheet * along / height)
            if j + 1 < rows and nodes[i][j + 1] is not None:
                along = (0 if held[i][j] else height / 2) + (0 if held[i][j + 1] else (ys[j + 2] - ys[j + 1]) / 2)
                mesh.resistor(nodes[i][j], nodes[i][j + 1], sheet * along / width)
    return first


# ------------------------------------------------------------------
# Nets of the cell
# ------------------------------------------------------------------

@dataclass
class Entry:
    port: str
    side: str
    kind: str
    units: int
    ohm: float
    shared: float = None   # ohm in common with the other side, on a net of both sides
    nodes: int = 0


@dataclass
class CellWiring:
    cell: str
    rules: str
    reference: str
    entries: dict          # {(port, side): Entry}
    plan: Plan

    def entry(self, port, side):
        return self.entries[(port, side)]

    def label(self, port, side):
        shared = sum(1 for key in self.entries if key[0] == port) > 1
        return f"{port}_{side}" if shared else port

    def pairs(self):
        """[(name, first Entry, second Entry)] of the partner table."""
        first_side, second_side = self.plan.sides.values()
        found = []
        for first, second in self.plan.partners:
            name = self.plan.name(first, second)
            found.append((name, self.entry(first, first_side), self.entry(second, second_side)))
        return found


def build_mesh(layout, top, rules, targets, found_devices, references):
    """(mesh, {port: reference node}) of the cell's own wiring.

    targets gives a point on each port's metal, references the regions that
    hold a reference potential as (metal, box, title); a port's reference
    is every one of those on its net, tied together.
    """
    mesh = Mesh()
    spots = {metal: Spots() for metal in METALS}

    # device terminals
    for device in found_devices:
        for kind, (metal, box) in device.terminals.items():
            spot = Spot(box, mesh.node(), f"{KINDS[kind]} at ({device.place[0]:g}, {device.place[1]:g})", terminal=True)
            device.nodes[kind] = spot.node
            spots[metal].append(spot)

    # reference regions
    held = []
    for metal, box, title in references:
        held.append(Spot(box, mesh.node(), title))
        spots[metal].append(held[-1])

    # via arrays, one resistor each
    faces = []
    for array in gds_wiring.top_arrays(layout, top):
        box = array.region.bbox()
        pair = []
        for metal in (array.below, array.above):
            spot = Spot(box, mesh.node(), f"{array.title} on {metal}")
            spots[metal].append(spot)
            pair.append((metal, spot))
        faces.append(pair)
        mesh.resistor(pair[0][1].node, pair[1][1].node, rules.cut[array.layer] / array.cuts)

    # metal cells
    polygons = {}
    for metal, spec in METALS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for number, polygon in enumerate(db.Region(top.shapes(index)).merged().each()):
            if not polygon.is_rectilinear():
                where = gds_wiring.place(gds_wiring.microns(polygon.bbox(), layout.dbu))
                raise CellWiringError(f"{top.name}: the {metal} shape at {where} is not rectilinear")
            node = mesh_polygon(mesh, polygon, rules.sheet[metal], spots[metal], (metal, number))
            polygons.setdefault(metal, []).append((polygon, node))

    # a via may stand on a device's own metal with no pad of the cell under it
    for pair in faces:
        for metal, face in pair:
            for spot in spots[metal].near(face.box):
                if spot.terminal and face.box.overlaps(spot.box):
                    mesh.join(face.node, spot.node)
                    face.cells += 1
            if face.cells == 0:
                raise CellWiringError(f"{top.name}: the {face.title} lands on no metal")
            if len(face.shapes) > 1:
                raise CellWiringError(f"{top.name}: the {face.title} joins {len(face.shapes)} separate shapes")
    for spot in held:
        if spot.cells == 0:
            raise CellWiringError(f"{top.name}: the {spot.title} lies on no metal of the cell")

    # each port's reference
    groups = connected(mesh)
    nodes = {}
    for port, (metal, point) in targets.items():
        under = [node for polygon, node in polygons.get(metal, []) if polygon.inside(point)]
        if not under:
            raise CellWiringError(f"{top.name}: the label {port} lies on no {metal} of the cell")
        group = groups[mesh.root(under[0])]
        ties = [spot.node for spot in held if groups[mesh.root(spot.node)] == group]
        if not ties:
            raise CellWiringError(f"{top.name}: nothing holds the reference of port {port}")
        for node in ties[1:]:
            mesh.join(ties[0], node)
        nodes[port] = ties[0]
    return mesh, nodes


def connected(mesh):
    """{root: group} of every node, the groups being the nodes that resistors join."""
    parent = list(range(len(mesh.parent)))

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in mesh.resistors:
        a, b = find(mesh.root(first)), find(mesh.root(second))
        if a != b:
            parent[max(a, b)] = min(a, b)
    return {node: find(node) for node in range(len(mesh.parent)) if mesh.root(node) == node}


# ------------------------------------------------------------------
# Effective resistance of each side
# ------------------------------------------------------------------

# Each unit of a side takes an equal share of the side's current, and the
# figure is the current-weighted mean drop from the units' terminals to the
# port over the side's current.  With the currents as weights the mean drop
# times the current is the power in the wiring, so this is also the
# power-equivalent lumped resistance; it is the one that gives the side's
# degeneration to first order, because the units answer to the mean of
# their emitter (or base) voltages.  On a net that units of both sides
# share, each side is solved with the other side's units idle, and the part
# the two have in common is kept apart as 'shared'.
def solve(mesh, groups, reference, members):
    """{side: (ohm, shared ohm or None, nodes)} on the net of one reference node."""
    group = groups[mesh.root(reference)]
    roots = [node for node, owner in groups.items() if owner == group]
    index = {node: number for number, node in enumerate(roots)}
    size = len(roots)
    conductance = numpy.zeros((size, size))
    for first, second, ohm in mesh.resistors:
        a, b = index.get(mesh.root(first)), index.get(mesh.root(second))
        if a is None or a == b:
            continue
        g = 1.0 / ohm
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    sides = list(members)
    currents = numpy.zeros((size, len(sides)))
    for column, side in enumerate(sides):
        nodes = members[side]
        for node in nodes:
            currents[index[mesh.root(node)], column] += 1.0 / len(nodes)

    keep = [number for number in range(size) if number != index[mesh.root(reference)]]
    try:
        voltages = numpy.zeros((size, len(sides)))
        voltages[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], currents[keep])
    except numpy.linalg.LinAlgError:
        raise CellWiringError("the wiring matrix is singular") from None
    power = currents.T @ voltages
    found = {}
    for column, side in enumerate(sides):
        shared = None
        if len(sides) == 2:
            shared = float(power[1 - column, column])
        found[side] = (float(power[column, column]), shared, size)
    return found


def analyse(gds, plan, rules, references=None):
    """CellWiring of one cell: every port of the plan to its pin, or to the landings given as {metal: [db.Box]}."""
    layout, top = gds_wiring.load(gds)
    found = ports(layout, top)
    targets = {port: (metal, point) for port, (metal, box, point) in found.items()}
    if references is None:
        held = [(metal, box, f"pin {port}") for port, (metal, box, point) in found.items() if port in plan_ports(plan)]
    else:
        held = [(metal, box, f"landing at {gds_wiring.place(gds_wiring.microns(box, layout.dbu))}")
                for metal, boxes in references.items() for box in boxes]
    return analyse_cell(layout, top, plan, rules, targets, held, "pin" if references is None else "driver")


def plan_ports(plan):
    return {port for pair in plan.partners for port in pair} | set(plan.sides)


def analyse_cell(layout, top, plan, rules, targets, references, reference, solved=None):
    """CellWiring of the ports in solved (every port of the plan by default), each side against its reference."""
    check_cuts(layout, top)
    found_devices = devices(layout, top)
    if not found_devices:
        raise CellWiringError(f"{top.name} holds no npn13G2")
    needed = plan_ports(plan)
    if missing := sorted(needed - set(targets)):
        raise CellWiringError(f"{top.name} has no pin labelled {', '.join(missing)}")
    targets = {port: targets[port] for port in sorted(needed)}
    solved = needed if solved is None else set(solved)

    mesh, nodes = build_mesh(layout, top, rules, targets, found_devices, references)

    # ports to nets
    groups = connected(mesh)
    owner = {}
    for port, node in nodes.items():
        group = groups[mesh.root(node)]
        if group in owner:
            raise CellWiringError(f"{top.name}: ports {owner[group]} and {port} are one net in the cell")
        owner[group] = port

    # units to sides
    members, kinds = {}, {}
    for device in found_devices:
        on = {kind: owner.get(groups[mesh.root(node)]) for kind, node in device.nodes.items()}
        if all(port is None for port in on.values()):
            continue
        where = f"({device.place[0]:g}, {device.place[1]:g})"
        if any(port is None for port in on.values()):
            loose = ", ".join(KINDS[kind] for kind, port in on.items() if port is None)
            raise CellWiringError(f"{top.name}: the unit at {where} has its {loose} on no port")
        side = plan.sides.get(on["e"])
        if side is None:
            raise CellWiringError(f"{top.name}: the unit at {where} has its emitter on {on['e']}, no side's emitter")
        for kind, port in on.items():
            members.setdefault(port, {}).setdefault(side, []).append(device.nodes[kind])
            kinds.setdefault(port, set()).add(kind)
    if not members:
        raise CellWiringError(f"{top.name}: no unit has a terminal on a port")

    # one solve a port
    entries = {}
    for port in targets:
        if port not in members:
            raise CellWiringError(f"{top.name}: no unit has a terminal on port {port}")
        if len(kinds[port]) > 1:
            both = " and ".join(sorted(KINDS[kind] for kind in kinds[port]))
            raise CellWiringError(f"{top.name}: port {port} holds {both} terminals")
        if port not in solved:
            continue
        for side, (ohm, shared, size) in solve(mesh, groups, nodes[port], members[port]).items():
            if not (math.isfinite(ohm) and ohm > 0):
                raise CellWiringError(f"{top.name}: port {port} side {side} solves to {ohm} ohm")
            kind = next(iter(kinds[port]))
            entries[(port, side)] = Entry(port, side, kind, len(members[port][side]), ohm, shared, size)
    first_side, second_side = plan.sides.values()
    for first, second in plan.partners:
        for port, side in ((first, first_side), (second, second_side)):
            if port in solved and (port, side) not in entries:
                raise CellWiringError(f"{top.name}: no unit of side {side} on port {port}")
    return CellWiring(top.name, rules.name, reference, entries, plan)


def analyse_label(driver, placement, rules, plan=None):
    """CellWiring of the signal ports, each to its net's label in the driver through the driver's own wiring.

    Magic's R+C netlist hangs the units on the node of the net's label and
    gives no resistance to any wire on the way, so this is the stand-in
    for all of it.  Supply ports hold their cell pins only to name their
    units, and are not solved.
    """
    layout, flat, trans, labels, metals = flatten(driver, placement)
    plan = plan or PLANS[placement.generator]
    pins = ports(layout, layout.cell(placement.cell))
    targets, held, solved = {}, [], []
    for port in plan_ports(plan):
        net = placement.nets[port]
        if net in SUPPLIES:
            metal, box, point = pins[port]
            targets[port] = (metal, trans.trans(point))
            held.append((metal, box.transformed(trans), f"pin {port}"))
            continue
        metal, point = labels[net]
        across = cross_section(metals[metal], point)
        if across is None:
            raise CellWiringError(f"the label {net} lies on no {metal}")
        targets[port] = (metal, point)
        held.append((metal, across, f"label {net}"))
        solved.append(port)
    return analyse_cell(layout, flat, plan, rules, targets, held, "label", solved)



# ------------------------------------------------------------------
# The driver's cells
# ------------------------------------------------------------------

@dataclass
class Placement:
    instance: str
    cell: str
    generator: str
    gds: Path
    nets: dict             # {cell port: driver net}
    nx: int
    units: dict            # {(cell port, side): units} in the schematic
    kinds: dict            # {cell port: kind}
    devices: list          # [(collector, base, emitter port, side)], one a unit


def placements(folder=FOLDER, s: Sizes = SIZES):
    """{instance: Placement} of the HBT-only primitives, as the size table writes the schematic."""
    subcircuits = {}
    for block in schematic.primitives(s):
        words = block[0].split()
        subcircuits[words[1]] = (words[2:], [line.split() for line in block[1:] if line.startswith("Q")])
    instances = {line.split()[0]: line.split()[1:] for line in schematic.top(s) if line.startswith("x")}

    found = {}
    for instance in INSTANCES:
        cell, generator, _ = sized.cells(s)[instance]
        formal, devices_of = subcircuits[cell]
        nets = dict(zip(formal, instances[instance][:-1]))
        plan = PLANS[generator]
        units, kinds, sizes, listed = {}, {}, set(), []
        for words in devices_of:
            terminals = dict(zip("cbe", words[1:4]))
            side = plan.sides[terminals["e"]]
            listed.append((*words[1:4], side))
            for kind, port in terminals.items():
                units[(port, side)] = units.get((port, side), 0) + 1
                kinds[port] = kind
            sizes.update(int(word.split("=")[1]) for word in words if word.startswith("Nx="))
        if len(sizes) != 1:
            raise CellWiringError(f"{cell}: the schematic gives its units Nx {sorted(sizes)}")
        found[instance] = Placement(instance, cell, generator, Path(folder) / f"{cell}.gds", nets, sizes.pop(), units,
                                    kinds, listed)
    return found


def driver_report(folder=FOLDER, reference="pin", driver=DRIVER, lef=None, tech=None, s: Sizes = SIZES):
    """{instance: {rules: CellWiring}} of the three cells, each unit count held to the schematic."""
    if reference not in REFERENCES:
        raise CellWiringError(f"reference '{reference}' is none of {', '.join(REFERENCES)}")
    chosen = [lef_rules(lef), magic_rules(tech)]
    report = {}
    for instance, placement in placements(folder, s).items():
        plan = PLANS[placement.generator]
        if reference == "pin":
            report[instance] = {rules.name: analyse(placement.gds, plan, rules) for rules in chosen}
        else:
            references, outline = landings(driver, placement.cell)
            layout, top = gds_wiring.load(placement.gds)
            if top.bbox() != outline:
                raise CellWiringError(f"{placement.cell} in {Path(driver).name} differs from {placement.gds.name}")
            report[instance] = {rules.name: analyse(placement.gds, plan, rules, references) for rules in chosen}
        if reference == "label":
            # supply ports keep their figures to the driver's landings
            for rules in chosen:
                found = report[instance][rules.name]
                found.entries.update(analyse_label(driver, placement, rules).entries)
                found.reference = "label"
        for key, entry in report[instance]["lef"].entries.items():
            expected = placement.units.get(key)
            if entry.units != expected:
                raise CellWiringError(f"{placement.cell}: {entry.units} units on {key[0]} side {key[1]}, "
                                      f"the schematic has {expected}")
    return report


# ------------------------------------------------------------------
# Stand-in resistors in an extracted netlist
# ------------------------------------------------------------------

SUPPLIES = ("vdd", "vss", "0", "gnd")
TOP = "vga_driver"


@dataclass
class StandIn:
    instance: str
    net: str
    side: str
    kind: str
    name: str              # figure and resistor name
    node: str              # the units' new node
    ohm: float
    units: int


def stand_ins(report, places, rules="lef"):
    """[StandIn] of every cell, port and side on a signal net; supply nets keep their units in place."""
    found = []
    for instance, chosen in report.items():
        wiring = chosen[rules]
        for (port, side), entry in wiring.entries.items():
            net = places[instance].nets[port]
            if net in SUPPLIES:
                continue
            shared = wiring.label(port, side) != port
            name = f"{instance}_{net}_{side}" if shared else f"{instance}_{net}"
            node = f"{net}__{instance}_{side}" if shared else f"{net}__{instance}"
            found.append(StandIn(instance, net, side, entry.kind, name, node, entry.ohm, entry.units))
    return found


def statements(lines):
    """[(first line, last line + 1, words)] with continuation lines joined."""
    found = []
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise CellWiringError(f"netlist line {number + 1}: a continuation with nothing before it")
            first, _, joined = found[-1]
            found[-1] = (first, number + 1, joined + ([words[0][1:]] if words[0] != "+" else []) + words[1:])
            continue
        found.append((number, number + 1, words))
    return found


def unit_line(words):
    """(nodes, model, nx) of an npn13G2 line, or None for any other line."""
    plain = [word for word in words if "=" not in word]
    if words[0][0].lower() not in "xq" or len(plain) < 3 or plain[-1].lower() != "npn13g2":
        return None
    nodes = plain[1:-1]
    if len(nodes) not in (3, 4):
        raise CellWiringError(f"an npn13G2 with {len(nodes)} nodes: '{' '.join(words)}'")
    given = [word.split("=", 1)[1] for word in words if word.lower().startswith("nx=")]
    if len(given) != 1 or not re.fullmatch(r"\d+", given[0]):
        raise CellWiringError(f"an npn13G2 without one whole nx: '{' '.join(words)}'")
    return nodes, plain[-1], int(given[0])


def rewrite(text, places, inserted, ohm=None, cell=TOP):
    """(netlist, {(instance, net, side): units moved}) with each side's units on its stand-in resistor.

    Every unit of the three cells is found by its collector, base and
    emitter nets and its nx, and each count is held to the schematic that
    the size table writes.  ohm given sets every stand-in to that value.
    """
    # units of the schematic
    expected, owner = {}, {}
    for placement in places.values():
        for collector, base, emitter, side in placement.devices:
            key = (placement.nets[collector], placement.nets[base], placement.nets[emitter], placement.nx)
            expected[key] = expected.get(key, 0) + 1
            owner[key] = (placement.instance, side)
    moves = {(item.instance, item.net, item.side): item for item in inserted}

    # the driver's body
    lines = text.splitlines()
    found = statements(lines)
    starts = [k for k, (_, _, words) in enumerate(found) if words[0].lower() == ".subckt" and words[1:2] == [cell]]
    if len(starts) != 1:
        raise CellWiringError(f"the netlist holds {len(starts)} .subckt {cell}, one is needed")
    ends = [k for k in range(starts[0] + 1, len(found)) if found[k][2][0].lower() in (".ends", ".subckt")]
    if not ends or found[ends[0]][2][0].lower() != ".ends":
        raise CellWiringError(f".subckt {cell} has no .ends")
    body = found[starts[0] + 1:ends[0]]

    taken = {word.lower() for _, _, words in body for word in words}
    for item in inserted:
        if item.node.lower() in taken:
            raise CellWiringError(f"the netlist already has a node {item.node}")

    # units moved to their stand-ins
    counted, moved, replaced = {}, {}, {}
    for first, last, words in body:
        parsed = unit_line(words)
        if parsed is None:
            continue
        nodes, model, nx = parsed
        key = (*(node.lower() for node in nodes[:3]), nx)
        if key not in owner:
            if all(node.lower() in SUPPLIES for node in nodes):
                continue
            raise CellWiringError(f"an npn13G2 that no cell of the schematic holds: '{' '.join(words)}'")
        counted[key] = counted.get(key, 0) + 1
        instance, side = owner[key]
        changed = list(words)
        for position, node in enumerate(nodes[:3], 1):
            item = moves.get((instance, node.lower(), side))
            if item is not None:
                changed[position] = item.node
                moved[(instance, item.net, side)] = moved.get((instance, item.net, side), 0) + 1
        replaced[first] = (last, " ".join(changed))

    # counts against the size table
    for key, count in expected.items():
        if counted.get(key, 0) != count:
            instance, side = owner[key]
            collector, base, emitter, nx = key
            raise CellWiringError(f"{instance}: {counted.get(key, 0)} units with collector {collector}, base {base}, "
                                  f"emitter {emitter} and nx {nx}, the size table gives {count}")
    for item in inserted:
        if moved.get((item.instance, item.net, item.side), 0) != item.units:
            raise CellWiringError(f"{item.instance}: {moved.get((item.instance, item.net, item.side), 0)} units moved "
                                  f"onto {item.node}, the cell has {item.units}")

    # stand-ins written before .ends
    out, skip = [], 0
    close = found[ends[0]][0]
    for number, line in enumerate(lines):
        if number < skip:
            continue
        if number == close:
            out += [f"R{item.name} {item.net} {item.node} {item.ohm if ohm is None else ohm:.6g}" for item in inserted]
        if number in replaced:
            skip, line = replaced[number]
        out.append(line)
    return "\n".join(out) + "\n", moved


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def figures(instance, found):
    """{name: value} of one cell: each side's ohm and each partner pair's difference, LEF then Magic."""
    lef, magic = found["lef"], found["magic"]
    out = {}
    for key, entry in lef.entries.items():
        label = lef.label(*key)
        out[f"{instance}_{label}_ohm"] = entry.ohm
        out[f"{instance}_{label}_magic_ohm"] = magic.entries[key].ohm
    for (name, first, second), (_, magic_first, magic_second) in zip(lef.pairs(), magic.pairs()):
        out[f"{instance}_{name}_difference_mohm"] = (first.ohm - second.ohm) * 1e3
        out[f"{instance}_{name}_magic_difference_mohm"] = (magic_first.ohm - magic_second.ohm) * 1e3
    return out


def lines(report, reference="pin"):
    towards = {"pin": "its pin", "driver": "the driver's landings",
               "label": "the net's label in the driver (supply ports to the landings)"}[reference]
    out = []
    for instance, found in report.items():
        lef = found["lef"]
        values = figures(instance, found)
        width = max(len(name) for name in values)
        out += [f"* {instance}  {lef.cell}, from the units' terminals to {towards}",
                f"* {'port':6s} {'side':>4s} {'kind':10s} {'units':>5s} {'nodes':>6s} {'lef ohm':>9s} "
                f"{'magic ohm':>9s} {'shared':>9s}"]
        for key, entry in lef.entries.items():
            shared = "" if entry.shared is None else f"{entry.shared:9.4f}"
            out.append(f"* {entry.port:6s} {entry.side:>4s} {KINDS[entry.kind]:10s} {entry.units:5d} {entry.nodes:6d} "
                       f"{entry.ohm:9.4f} {found['magic'].entries[key].ohm:9.4f} {shared:>9s}")
        for name, value in values.items():
            places = 2 if name.endswith("_mohm") else 4
            out.append(f"{name:{width}s} = {round(value, places) + 0.0:.{places}f}")
        out.append("")
    return out[:-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--folder", type=Path, default=FOLDER, help="the driver-size primitives (make layout)")
    parser.add_argument("--reference", choices=REFERENCES, default="pin",
                        help="to each port's pin, to where the driver's wiring lands on it, or on through that "
                             "wiring to the net's label")
    parser.add_argument("--driver", type=Path, default=DRIVER, help="the driver's GDS, for --reference driver or label")
    parser.add_argument("--lef", type=Path, help="technology LEF, the kit's by default")
    parser.add_argument("--tech", type=Path, help="Magic extract tech, the kit's by default")
    args = parser.parse_args(argv)
    try:
        report = driver_report(args.folder, args.reference, args.driver, args.lef, args.tech)
    except (WiringError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(report, args.reference)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
