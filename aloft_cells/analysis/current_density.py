# ------------------------------------------------------------------
# current_density.py   DC current density of the top-level wiring
# ------------------------------------------------------------------

import argparse
import math

import numpy
import sys
from dataclasses import dataclass
from pathlib import Path

from . import gds_wiring
from .gds_wiring import WiringError

COMMAND = "python -m aloft_cells.analysis.current_density"
MARGIN = 1.1


class DensityError(WiringError):
    pass


@dataclass
class Element:
    net: str
    kind: str        # "box" or "via"
    title: str
    layer: str
    drawn: float     # um of width, or cuts
    needed: float
    current: float   # mA
    ratio: float


@dataclass
class Density:
    margin: float
    elements: list

    @property
    def worst(self):
        return max(self.elements, key=lambda element: element.ratio)

    @property
    def worst_ratio(self):
        return self.worst.ratio

    @property
    def passed(self):
        return self.worst_ratio <= 1.0


# ------------------------------------------------------------------
# Current table
# ------------------------------------------------------------------

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DensityError(f"{where}: {value!r} is not a current in mA")
    return abs(float(value))


def read_currents(path):
    """({(cell, port): mA}, {net: 0}) from a TOML or JSON table."""
    table = gds_wiring.read_table(path, "current table")
    name = Path(path).name
    if set(table) - {"terminals", "nets"} or not isinstance(table.get("terminals"), dict):
        raise DensityError(f"{name}: expected a 'terminals' table and an optional 'nets' table")
    currents = {}
    for cell, ports in table["terminals"].items():
        if not isinstance(ports, dict):
            raise DensityError(f"{name}: terminals.{cell} is not a table of ports")
        for port, value in ports.items():
            currents[(cell, port)] = number(value, f"{name}: {cell}.{port}")
    nets = table.get("nets", {})
    if not isinstance(nets, dict):
        raise DensityError(f"{name}: 'nets' is not a table")
    idle = {net: number(value, f"{name}: net {net}") for net, value in nets.items()}
    return currents, idle


# ------------------------------------------------------------------
# Currents in the graph
# ------------------------------------------------------------------

def injections(wiring, currents, idle):
    """{terminal: mA}, after checking that every net is given and can balance."""
    injected = {}
    for key, value in currents.items():
        for terminal in wiring.connected(key):
            injected[terminal] = value

    for name, value in idle.items():
        if value != 0:
            raise DensityError(f"net {name}: only a zero current can be given to a whole net")
        if not any(net.name == name for net in wiring.nets):
            raise DensityError(f"the layout has no net labelled {name}")

    for net in wiring.nets:
        given = [injected[terminal] for terminal in net.terminals if terminal in injected]
        if not given:
            if net.name in idle:
                continue
            raise DensityError(f"net {net.title} has no terminal in the current table")
        if net.name in idle and any(given):
            raise DensityError(f"net {net.name} is given as idle but carries current at its terminals")
        # A net whose largest current exceeds the rest together cannot balance, so
        # a terminal is missing from the table. Fail here to avoid reading it as zero.
        if max(given) > sum(given) - max(given) + 1e-9:
            raise DensityError(f"net {net.title}: {max(given):g} mA at one terminal cannot balance "
                               f"{sum(given) - max(given):g} mA at the others; a terminal is missing from the table")
    return injected


def edge_currents(net, adjacency, injected):
    """{edge: (mA, on a loop)} for every edge of one net.

    A bridge carries at most the smaller of the currents on its two sides. An
    edge on a loop is bounded by half the net's total, which is the most that
    the currents of one sign can drive through any element.
    """
    total = sum(injected.get(node, 0.0) for node in net.nodes)
    root = net.nodes[0]
    order, low, below, child = {root: 0}, {root: 0}, {root: injected.get(root, 0.0)}, {}
    stack = [(root, None, iter(adjacency.get(root, ())))]
    while stack:
        node, arrived, neighbours = stack[-1]
        for other, edge in neighbours:
            if edge is arrived:
                continue
            if other in order:
                low[node] = min(low[node], order[other])
                continue
            order[other] = low[other] = len(order)
            below[other] = injected.get(other, 0.0)
            child[edge] = (node, other)
            stack.append((other, edge, iter(adjacency.get(other, ()))))
            break
        else:
            stack.pop()
            if stack:
                parent = stack[-1][0]
                low[parent] = min(low[parent], low[node])
                below[parent] += below[node]

    found = {}
    for edge in net.edges:
        if edge in child and low[child[edge][1]] > order[child[edge][0]]:
            side = below[child[edge][1]]
            found[edge] = (min(side, total - side), False)
        else:
            found[edge] = (total / 2, True)
    return found


def solved_currents(net, injected, layers):
    """{edge: (mA, False)} from nodal solves of a net whose wiring closes loops.

    Where a strap meets a trunk at every row, or a supply closes loops
    through its rails, the tree bound would give every element half the
    net's current.  Each box and via array is a resistor from the
    technology LEF, and each terminal in turn feeds its own largest current
    while the others take it in proportion to theirs; an element keeps the
    largest current of those cases.
    """
    nodes = net.nodes
    index = {id(node): number for number, node in enumerate(nodes)}

    def half(node):
        if isinstance(node, gds_wiring.Box):
            return layers[node.layer].resistance * node.length / node.width / 2
        return 0.0

    resistance = {}
    for edge in net.edges:
        if edge.array is not None:
            value = layers[edge.array.layer].resistance / edge.array.cuts
        else:
            value = half(edge.first) + half(edge.second)
        resistance[id(edge)] = max(value, 1e-6)

    size = len(nodes)
    conductance = numpy.zeros((size, size))
    for edge in net.edges:
        a, b, g = index[id(edge.first)], index[id(edge.second)], 1 / resistance[id(edge)]
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    fed = [(index[id(node)], injected.get(node, 0.0)) for node in net.terminals if injected.get(node, 0.0) > 0]
    total = sum(value for _, value in fed)
    cases = numpy.zeros((size, len(fed)))
    for case, (source, value) in enumerate(fed):
        rest = total - value
        cases[source, case] += value
        for other, share in fed:
            if other != source and rest > 0:
                cases[other, case] -= value * share / rest

    # the last fed terminal is the reference; the mesh floats on it
    reference = fed[-1][0] if fed else 0
    keep = [number for number in range(size) if number != reference]
    voltage = numpy.zeros((size, len(fed)))
    if fed:
        matrix = conductance[numpy.ix_(keep, keep)] + 1e-12 * numpy.eye(len(keep))
        voltage[keep] = numpy.linalg.solve(matrix, cases[keep])
    return {edge: (float(numpy.max(numpy.abs(voltage[index[id(edge.first)]] - voltage[index[id(edge.second)]])))
                   / resistance[id(edge)] if fed else 0.0, False) for edge in net.edges}


def pad_of(array, enclosure=0.3):
    """(left, bottom, right, top) in um of a via array's pads: its cuts' extent grown by the enclosure."""
    x1, y1, x2, y2 = array.box
    return x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure


def inside(box, outer):
    x1, y1, x2, y2 = box
    return outer[0] - 1e-9 <= x1 and outer[1] - 1e-9 <= y1 and x2 <= outer[2] + 1e-9 and y2 <= outer[3] + 1e-9


def settle(value):
    # Round to a micro-unit before comparing, so float noise in margin * I / J
    # (1.1 * 10 / 2 = 5.500000000000001) does not fail a width drawn exactly to it.
    return round(value, 6)


# ------------------------------------------------------------------
# The check
# ------------------------------------------------------------------

def check(gds, currents, margin=MARGIN, lef=None, idle=None):
    """Density of every top-level box and via array.

    currents holds {(cell, port): mA}, signs ignored; idle names nets given 0 mA.
    """
    if not margin > 0:
        raise DensityError(f"margin {margin} is not a positive factor")
    layers = gds_wiring.technology(lef)
    wiring = gds_wiring.read(gds)
    injected = injections(wiring, {key: abs(value) for key, value in currents.items()}, idle or {})
    elements = []
    for net in wiring.nets:
        flows = edge_currents(net, wiring.adjacency, injected)
        if any(loop for _, loop in flows.values()):
            flows = solved_currents(net, injected, layers)

        for edge, (current, _) in flows.items():
            if edge.array is None:
                continue
            array = edge.array
            needed = math.ceil(settle(margin * current / layers[array.layer].density))
            elements.append(Element(net.title, "via", array.title, array.layer, array.cuts, needed, current,
                                    needed / array.cuts))

        pads = [pad_of(array) for array in net.arrays]
        for box in net.boxes:
            # a pad drawn inside a wider box of the same net and metal carries nothing alone
            if any(other is not box and other.layer == box.layer and other.shape.contains(box.shape.p1)
                   and other.shape.contains(box.shape.p2) and other.width > box.width for other in net.boxes):
                continue
            # a via's own pad passes the current up or down, not along it
            if any(inside(box.box, pad) for pad in pads):
                continue
            touching = [flows[edge] for _, edge in wiring.adjacency.get(box, ())]
            current = sum(value for value, _ in touching) / 2
            needed = settle(margin * current / layers[box.layer].density)
            elements.append(Element(net.title, "box", box.title, box.layer, box.width, needed, current,
                                    needed / box.width))
    if not elements:
        raise DensityError(f"{wiring.top} has no top-level wiring to check")
    return Density(margin, elements)


def figures(density):
    return {"worst_ratio": gds_wiring.upward(density.worst_ratio, 4)}


def lines(density):
    out = [f"{name} = {value:g}" for name, value in figures(density).items()]
    out += ["", f"margin {density.margin:g}, currents in mA, widths in um",
            f"{'net':24s} {'element':44s} {'mA':>8s} {'drawn':>8s} {'needed':>8s} {'ratio':>7s}"]
    for element in sorted(density.elements, key=lambda element: -element.ratio):
        drawn = f"{element.drawn:.0f}" if element.kind == "via" else f"{element.drawn:.3f}"
        needed = f"{element.needed:.0f}" if element.kind == "via" else f"{element.needed:.3f}"
        out.append(f"{element.net:24s} {element.title:44s} {element.current:8.3f} {drawn:>8s} {needed:>8s} "
                   f"{element.ratio:7.4f}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("gds", type=Path)
    parser.add_argument("--currents", type=Path, required=True, help="TOML or JSON table of terminal currents in mA")
    parser.add_argument("--margin", type=float, default=MARGIN)
    parser.add_argument("--lef", type=Path, help="technology LEF, the kit's by default")
    args = parser.parse_args(argv)
    try:
        currents, idle = read_currents(args.currents)
        density = check(args.gds, currents, args.margin, args.lef, idle)
    except (WiringError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(density)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
