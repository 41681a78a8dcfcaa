# ------------------------------------------------------------------
# gds_wiring.py   top-level wiring graph of a placed layout
# ------------------------------------------------------------------

import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit

TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

# metals bottom up, by their LEF names
METALS = {
    "Metal1":    kit.METAL1,
    "Metal2":    kit.METAL2,
    "Metal3":    kit.METAL3,
    "Metal4":    kit.METAL4,
    "Metal5":    kit.METAL5,
    "TopMetal1": kit.TOPMETAL1,
    "TopMetal2": kit.TOPMETAL2,
}

# cut layers: (GDS layer, metal below, metal above)
VIAS = {
    "Via1":    (kit.VIA1,    "Metal1",    "Metal2"),
    "Via2":    (kit.VIA2,    "Metal2",    "Metal3"),
    "Via3":    (kit.VIA3,    "Metal3",    "Metal4"),
    "Via4":    (kit.VIA4,    "Metal4",    "Metal5"),
    "TopVia1": (kit.TOPVIA1, "Metal5",    "TopMetal1"),
    "TopVia2": (kit.TOPVIA2, "TopMetal1", "TopMetal2"),
}

ARRAY_GAP = 0.5  # um, cuts this close or closer form one array

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class WiringError(ValueError):
    pass


# ------------------------------------------------------------------
# Layer data from the technology LEF
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Layer:
    name: str
    resistance: float   # ohm/sq on a metal, ohm a cut on a via layer
    density: float      # mA/um on a metal, mA a cut on a via layer


def lef_path(lef=None):
    if lef is not None:
        return Path(lef)
    try:
        return kit.kit_path(*TECH_LEF)
    except kit.KitError as error:
        raise WiringError(f"no technology LEF: {error}") from None


def layer_statements(text):
    """{layer: [statement words]} of the LAYER blocks; VIA, SITE and other blocks are skipped."""
    blocks, inside, ending, pending = {}, None, None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if ending is None:
            if words[0].upper() == "END" or words[-1].endswith(";"):
                continue
            if words[0].upper() == "LAYER" and len(words) == 2:
                inside = blocks.setdefault(words[1], [])
            ending = words[1] if len(words) > 1 else words[0]
            continue
        if words == ["END", ending]:
            if pending and inside is not None:
                raise WiringError(f"LEF line {number}: statement without ';' in LAYER {ending}")
            inside, ending, pending = None, None, []
            continue
        if inside is None:
            continue
        for word in words:
            if word == ";":
                inside.append(pending)
                pending = []
            elif word.endswith(";"):
                inside.append(pending + [word[:-1]])
                pending = []
            else:
                pending.append(word)
    return blocks


def layer_value(name, statements, keys):
    found = [words[len(keys)] for words in statements if words[:len(keys)] == list(keys) and len(words) > len(keys)]
    label = " ".join(keys)
    if not found:
        raise WiringError(f"LEF layer {name} has no {label}")
    if len(found) > 1:
        raise WiringError(f"LEF layer {name} gives {label} {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise WiringError(f"LEF layer {name}: unreadable {label} '{found[0]}'")
    return float(found[0])


def technology(lef=None):
    """{layer: Layer} of every metal and via layer of the wiring graph."""
    path = lef_path(lef)
    if not path.is_file():
        raise WiringError(f"no technology LEF at {path}")
    blocks = layer_statements(path.read_text())
    layers = {}
    for name in (*METALS, *VIAS):
        if name not in blocks:
            raise WiringError(f"the LEF {path.name} has no LAYER {name}")
        resistance = ("RESISTANCE", "RPERSQ") if name in METALS else ("RESISTANCE",)
        layers[name] = Layer(name, layer_value(name, blocks[name], resistance),
                             layer_value(name, blocks[name], ("DCCURRENTDENSITY", "AVERAGE")))
    return layers


# ------------------------------------------------------------------
# Graph elements
# ------------------------------------------------------------------

@dataclass(eq=False)
class Box:
    layer: str
    box: tuple           # left, bottom, right, top in um
    shape: db.Box = field(repr=False)
    net: "Net" = field(default=None, repr=False)

    @property
    def width(self):
        return round(min(self.box[2] - self.box[0], self.box[3] - self.box[1]), 6)

    @property
    def length(self):
        return round(max(self.box[2] - self.box[0], self.box[3] - self.box[1]), 6)

    @property
    def title(self):
        return f"{self.layer} box at {place(self.box)}"


@dataclass(eq=False)
class ViaArray:
    layer: str
    cuts: int
    box: tuple           # bounding box of the cuts in um
    below: str
    above: str
    region: db.Region = field(repr=False)
    net: "Net" = field(default=None, repr=False)

    @property
    def title(self):
        return f"{self.layer} array at {place(self.box)}"


@dataclass(eq=False)
class Terminal:
    cell: str
    port: str
    instance: int        # among the instances of the cell, bottom-left first
    repeated: bool
    regions: dict = field(repr=False)   # {metal: db.Region} in top-cell units
    net: "Net" = field(default=None, repr=False)

    @property
    def key(self):
        return (self.cell, self.port)

    @property
    def title(self):
        return f"{self.cell}[{self.instance}].{self.port}" if self.repeated else f"{self.cell}.{self.port}"


@dataclass(eq=False)
class Hub:
    """One face of a via array, where it meets the metal below or above."""
    array: ViaArray
    side: str


@dataclass(eq=False)
class Edge:
    first: object
    second: object
    array: ViaArray = None   # set on the edge through the cuts, between the two hubs


@dataclass(eq=False)
class Net:
    name: str
    nodes: list = field(repr=False)
    edges: list = field(repr=False)

    @property
    def boxes(self):
        return [node for node in self.nodes if isinstance(node, Box)]

    @property
    def arrays(self):
        return [edge.array for edge in self.edges if edge.array is not None]

    @property
    def terminals(self):
        return [node for node in self.nodes if isinstance(node, Terminal)]

    @property
    def title(self):
        if self.name:
            return self.name
        if terminals := self.terminals:
            return terminals[0].title
        return f"unnamed net at {place(self.boxes[0].box if self.boxes else self.arrays[0].box)}"


@dataclass
class Wiring:
    top: str
    boxes: list
    arrays: list
    terminals: list
    edges: list
    nets: list
    adjacency: dict = field(repr=False)   # {node: [(neighbour, edge)]}

    def find(self, key):
        """Every instance's terminal named (cell, port)."""
        found = [terminal for terminal in self.terminals if terminal.key == tuple(key)]
        if not found:
            raise WiringError(f"the layout has no terminal {'.'.join(key)}")
        return found

    def connected(self, key):
        """The terminals of (cell, port); fails when one of them meets no top-level wiring."""
        found = self.find(key)
        for terminal in found:
            if terminal.net is None:
                raise WiringError(f"{terminal.title} is not connected to top-level wiring")
        return found


def place(box):
    return f"({box[0]:g}, {box[1]:g})-({box[2]:g}, {box[3]:g})"


def microns(box, dbu):
    return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


# ------------------------------------------------------------------
# Reading the layout
# ------------------------------------------------------------------

def load(gds):
    path = Path(gds)
    if not path.is_file():
        raise WiringError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WiringError(f"unreadable GDS {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{path.name} has {len(tops)} top cells, one is needed")
    return layout, tops[0]


def top_boxes(layout, top):
    boxes = []
    for metal, spec in METALS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            if polygon is None or not polygon.is_box():
                where = place(microns(shape.bbox(), layout.dbu))
                raise WiringError(f"{top.name}: the {metal} shape at {where} is not a rectangle")
            shape_box = polygon.bbox()
            if shape_box.area() > 0:
                boxes.append(Box(metal, microns(shape_box, layout.dbu), shape_box))
    return boxes


def top_arrays(layout, top):
    arrays = []
    reach = round(ARRAY_GAP / 2 / layout.dbu)
    for name, (spec, below, above) in VIAS.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        # Merge before counting, so a cut drawn twice is counted once.
        cuts = db.Region(top.shapes(index)).merged()
        for outline in cuts.sized(reach).merged().each():
            members = cuts.interacting(db.Region(outline))
            arrays.append(ViaArray(name, members.count(), microns(members.bbox(), layout.dbu), below, above, members))
    return sorted(arrays, key=lambda array: (list(VIAS).index(array.layer), array.box))


def cell_ports(layout, cell):
    """{port: {metal: db.Region}}: the merged metal under each of the cell's own labels."""
    ports = {}
    for metal, (number, datatype) in METALS.items():
        text_index = layout.find_layer(number, kit.TEXT)
        if text_index is None:
            continue
        labels = [(shape.text_string, db.Point(shape.text.x, shape.text.y))
                  for shape in cell.shapes(text_index).each() if shape.is_text()]
        if not labels:
            continue
        metal_index = layout.find_layer(number, datatype)
        polygons = list(db.Region(cell.begin_shapes_rec(metal_index)).merged().each()) if metal_index is not None else []
        for text, point in labels:
            under = [polygon for polygon in polygons if polygon.bbox().contains(point) and polygon.inside(point)]
            if not under:
                raise WiringError(f"{cell.name}: label {text} on {metal} lies on no {metal} shape")
            region = ports.setdefault(text, {}).setdefault(metal, db.Region())
            for polygon in under:
                region.insert(polygon)
    for regions in ports.values():
        for metal in regions:
            regions[metal] = regions[metal].merged()
    if ports:
        grow(layout, cell, ports)
    return ports


def grow(layout, cell, ports):
    """Carry each port up and down through the cell's own via stacks, Metal2 and above.

    A primitive may label a trunk on Metal2 and bring it to its tracks through
    stacks, so a top-level via that lands on such a stack reaches the port.
    """
    def region(spec):
        index = layout.find_layer(*spec)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    metals = {name: region(spec) for name, spec in METALS.items() if name != "Metal1"}
    cuts = {name: region(spec) for name, (spec, below, above) in VIAS.items() if name != "Via1"}
    for regions in ports.values():
        changed = True
        while changed:
            changed = False
            for via, (spec, below, above) in VIAS.items():
                if via not in cuts:
                    continue
                for here, there in ((below, above), (above, below)):
                    if here not in regions:
                        continue
                    landed = cuts[via].interacting(regions[here])
                    if landed.is_empty():
                        continue
                    found = metals[there].interacting(landed)
                    before = regions[there].area() if there in regions else -1
                    joined = (regions.get(there, db.Region()) + found).merged()
                    if joined.area() != before:
                        regions[there] = joined
                        changed = True


def top_terminals(layout, top):
    placements = {}
    for instance in top.each_inst():
        cell = instance.cell
        placements.setdefault(cell.cell_index(), []).extend(instance.cell_inst.each_cplx_trans())
    terminals = []
    for index, transforms in placements.items():
        cell = layout.cell(index)
        ports = cell_ports(layout, cell)
        transforms.sort(key=lambda trans: (trans.disp.y, trans.disp.x))
        for number, trans in enumerate(transforms):
            for port, regions in sorted(ports.items()):
                placed = {metal: region.transformed(trans) for metal, region in regions.items()}
                terminals.append(Terminal(cell.name, port, number, len(transforms) > 1, placed))

    # pins of the top cell itself, where the supply and the signals enter
    for metal, (number, datatype) in METALS.items():
        text_index = layout.find_layer(number, kit.TEXT)
        pin_index = layout.find_layer(number, kit.PIN)
        if text_index is None or pin_index is None:
            continue
        pins = [shape.bbox() for shape in top.shapes(pin_index).each() if not shape.is_text()]
        for shape in top.shapes(text_index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            for box in pins:
                if box.contains(point):
                    terminals.append(Terminal(top.name, shape.text_string, 0, False, {metal: db.Region(box)}))
    return terminals


# ------------------------------------------------------------------
# Connections
# ------------------------------------------------------------------

def overlaps(region, shape):
    return not (region & db.Region(shape)).is_empty()


def connections(boxes, arrays, terminals):
    edges, seen = [], set()

    def join(first, second, array=None):
        pair = frozenset((id(first), id(second)))
        if pair in seen:
            return
        seen.add(pair)
        edges.append(Edge(first, second, array))

    # boxes on one metal that touch or overlap
    for metal in METALS:
        row = sorted((box for box in boxes if box.layer == metal), key=lambda box: box.shape.left)
        for number, first in enumerate(row):
            for second in row[number + 1:]:
                if second.shape.left > first.shape.right:
                    break
                common = first.shape & second.shape
                if not common.empty() and (common.width() > 0 or common.height() > 0):
                    join(first, second)

    # via arrays to the metal above and below
    for array in arrays:
        hubs = {"below": Hub(array, "below"), "above": Hub(array, "above")}
        join(hubs["below"], hubs["above"], array)
        for side, metal in (("below", array.below), ("above", array.above)):
            reach = array.region.bbox()
            for box in boxes:
                if box.layer == metal and box.shape.overlaps(reach) and overlaps(array.region, box.shape):
                    join(hubs[side], box)
            for terminal in terminals:
                region = terminal.regions.get(metal)
                if region is not None and region.bbox().overlaps(reach) and not (region & array.region).is_empty():
                    join(hubs[side], terminal)

    # boxes on a child's port
    for terminal in terminals:
        for metal, region in terminal.regions.items():
            reach = region.bbox()
            for box in boxes:
                if box.layer == metal and box.shape.overlaps(reach) and overlaps(region, box.shape):
                    join(box, terminal)
    return edges


def components(nodes, adjacency):
    nets, seen = [], set()
    for start in nodes:
        if id(start) in seen or (isinstance(start, Terminal) and start not in adjacency):
            continue
        members, edges, stack = [], {}, [start]
        seen.add(id(start))
        while stack:
            node = stack.pop()
            members.append(node)
            for other, edge in adjacency.get(node, ()):
                edges[id(edge)] = edge
                if id(other) not in seen:
                    seen.add(id(other))
                    stack.append(other)
        net = Net(None, members, list(edges.values()))
        for node in members:
            if isinstance(node, (Box, Terminal)):
                node.net = net
        for array in net.arrays:
            array.net = net
        nets.append(net)
    return nets


def name_nets(layout, top, boxes, terminals):
    for metal, (number, _) in METALS.items():
        index = layout.find_layer(number, kit.TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            under = [box.net for box in boxes if box.layer == metal and box.shape.contains(point)]
            under += [terminal.net for terminal in terminals if metal in terminal.regions
                      and any(polygon.inside(point) for polygon in terminal.regions[metal].each())]
            under = [net for net in under if net is not None]
            text = shape.text_string
            if not under:
                where = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
                raise WiringError(f"{top.name}: label {text} at {where} lies on no {metal} wiring")
            for net in under:
                if net.name not in (None, text):
                    raise WiringError(f"{top.name}: one net is labelled both {net.name} and {text}")
                net.name = text


def read(gds):
    """The Wiring of the top cell of a GDS file."""
    layout, top = load(gds)
    boxes = top_boxes(layout, top)
    arrays = top_arrays(layout, top)
    terminals = top_terminals(layout, top)
    edges = connections(boxes, arrays, terminals)

    adjacency = {}
    for edge in edges:
        adjacency.setdefault(edge.first, []).append((edge.second, edge))
        adjacency.setdefault(edge.second, []).append((edge.first, edge))
    hubs = [node for node in adjacency if isinstance(node, Hub)]
    nets = components([*boxes, *hubs, *terminals], adjacency)
    name_nets(layout, top, boxes, terminals)
    return Wiring(top.name, boxes, arrays, terminals, edges, nets, adjacency)


# ------------------------------------------------------------------
# Input tables and printed figures
# ------------------------------------------------------------------

def read_table(path, what):
    """The contents of a TOML or JSON input table."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no {what} at {path}")
    if path.suffix not in (".toml", ".json"):
        raise WiringError(f"{path.name}: a {what} is .toml or .json")
    try:
        table = json.loads(path.read_text()) if path.suffix == ".json" else tomllib.loads(path.read_text())
    except (json.JSONDecodeError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WiringError(f"{path.name}: unreadable {what}: {error}") from None
    if not isinstance(table, dict):
        raise WiringError(f"{path.name}: a {what} holds named tables")
    return table


def upward(value, places):
    # Round printed figures up, so a value just over its limit never prints at or under it.
    scale = 10 ** places
    return math.ceil(round(value * scale, 6)) / scale
