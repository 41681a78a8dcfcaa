# ------------------------------------------------------------------
# path_resistance.py   matched resistance of paired top-level paths
# ------------------------------------------------------------------

import argparse
import heapq
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import gds_wiring
from .gds_wiring import Box, Terminal, WiringError

COMMAND = "python -m aloft_cells.analysis.path_resistance"
LIMIT = 0.05  # ohm, difference of the two sides


class RouteError(WiringError):
    pass


@dataclass(frozen=True)
class PairPath:
    name: str
    p: tuple            # ((cell, port), (cell, port)), start and end
    n: tuple
    total: float        # ohm, each side
    limit: float = LIMIT


@dataclass
class Side:
    start: tuple
    end: tuple
    ohm: float
    elements: list      # [(Box or ViaArray, ohm)] from start to end


@dataclass
class PairResult:
    path: PairPath
    p: Side
    n: Side

    @property
    def difference(self):
        return abs(self.p.ohm - self.n.ohm)

    @property
    def misses(self):
        found = []
        if self.difference > self.path.limit:
            found.append(f"{self.path.name}: the sides differ by {self.difference * 1e3:.2f} mohm, "
                         f"limit {self.path.limit * 1e3:.2f} mohm")
        for letter, side in (("p", self.p), ("n", self.n)):
            if side.ohm > self.path.total:
                found.append(f"{self.path.name}{letter}: {side.ohm:.4f} ohm, total {self.path.total:g} ohm")
        return found

    @property
    def passed(self):
        return not self.misses


# ------------------------------------------------------------------
# Path table
# ------------------------------------------------------------------

def terminal(text, where):
    cell, dot, port = str(text).rpartition(".")
    if not dot or not cell or not port:
        raise RouteError(f"{where}: '{text}' is not a terminal written cell.port")
    return (cell, port)


def ohms(table, key, where, default=None):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or math.isinf(value):
        raise RouteError(f"{where}: {key} {value!r} is not a resistance in ohm")
    return float(value)


def read_paths(path):
    """[PairPath] from a TOML or JSON file of [[path]] entries."""
    table = gds_wiring.read_table(path, "path table")
    name = Path(path).name
    entries = table.get("path")
    if not isinstance(entries, list) or not entries:
        raise RouteError(f"{name}: no [[path]] entries")
    paths = []
    for number, entry in enumerate(entries, 1):
        where = f"{name} path {number}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str) or not entry["name"]:
            raise RouteError(f"{where}: no name")
        sides = []
        for letter in ("p", "n"):
            ends = entry.get(letter)
            if not isinstance(ends, list) or len(ends) != 2:
                raise RouteError(f"{where}: {letter} is not [start, end]")
            sides.append(tuple(terminal(text, where) for text in ends))
        paths.append(PairPath(entry["name"], *sides, ohms(entry, "total", where), ohms(entry, "limit", where, LIMIT)))
    return paths


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

def step(node, edge, layers, parallel=None):
    if edge.array is not None:
        cuts = parallel.get(id(edge.array), edge.array.cuts) if parallel else edge.array.cuts
        return layers[edge.array.layer].resistance / cuts
    if isinstance(node, Box):
        return layers[node.layer].resistance * node.length / node.width
    return 0.0


def parallel_cuts(wiring):
    """{id(array): cuts of every array that joins the same metal below to the same metal above}.

    A strap over a trunk meets it through one small array at each row, and
    those arrays carry the current together, so each counts with all of them.
    """
    groups, members = {}, {}
    for edge in (edge for net in wiring.nets for edge in net.edges if edge.array is not None):
        faces = []
        for hub in (edge.first, edge.second):
            faces.append(frozenset(id(other) for other, joined in wiring.adjacency.get(hub, ()) if joined is not edge))
        key = (edge.array.layer, *faces)
        groups[key] = groups.get(key, 0) + edge.array.cuts
        members[id(edge.array)] = key
    return {array: groups[key] for array, key in members.items()}


def route(wiring, layers, start, end, parallel=None):
    """The Side of least resistance from terminal start to terminal end."""
    if tuple(start) == tuple(end):
        raise RouteError(f"{'.'.join(start)} is both ends of a path")
    sources = wiring.connected(start)
    targets = wiring.connected(end)
    counter = itertools.count()
    best = {node: 0.0 for node in sources}
    back = {}
    heap = [(0.0, next(counter), node) for node in sources]
    while heap:
        ohm, _, node = heapq.heappop(heap)
        if ohm > best[node]:
            continue
        if node in targets:
            elements = []
            while node in back:
                edge, previous = back[node]
                if edge.array is not None:
                    elements.append((edge.array, step(node, edge, layers, parallel)))
                elif isinstance(node, Box):
                    elements.append((node, step(node, edge, layers, parallel)))
                node = previous
            return Side(tuple(start), tuple(end), ohm, elements[::-1])
        # A route never passes through another child's port, whose own metal is not counted.
        if isinstance(node, Terminal) and node not in sources:
            continue
        for other, edge in wiring.adjacency.get(node, ()):
            reach = ohm + step(other, edge, layers, parallel)
            if reach < best.get(other, math.inf):
                best[other] = reach
                back[other] = (edge, node)
                heapq.heappush(heap, (reach, next(counter), other))
    raise RouteError(f"no top-level route from {'.'.join(start)} to {'.'.join(end)}")


def check(gds, paths, lef=None):
    """[PairResult] of every pair path, in the order given."""
    layers = gds_wiring.technology(lef)
    wiring = gds_wiring.read(gds)
    parallel = parallel_cuts(wiring)
    return [PairResult(path, route(wiring, layers, *path.p, parallel), route(wiring, layers, *path.n, parallel))
            for path in paths]


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def figures(results):
    found = {}
    for result in results:
        name = result.path.name
        found[f"{name}p_ohm"] = gds_wiring.upward(result.p.ohm, 4)
        found[f"{name}n_ohm"] = gds_wiring.upward(result.n.ohm, 4)
        found[f"{name}_difference_mohm"] = gds_wiring.upward(result.difference * 1e3, 2)
    return found


def lines(results):
    out = [f"{name} = {value:g}" for name, value in figures(results).items()]
    for result in results:
        for letter, side in (("p", result.p), ("n", result.n)):
            out += ["", f"{result.path.name}{letter}  {'.'.join(side.start)} to {'.'.join(side.end)}"]
            for element, ohm in side.elements:
                size = f"{element.width:g} x {element.length:g} um" if isinstance(element, Box) else f"{element.cuts} cuts"
                out.append(f"  {element.title:44s} {size:>18s} {ohm:9.4f} ohm")
    misses = [miss for result in results for miss in result.misses]
    if misses:
        out += ["", *misses]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("gds", type=Path)
    parser.add_argument("--paths", type=Path, required=True, help="TOML or JSON table of [[path]] entries")
    parser.add_argument("--lef", type=Path, help="technology LEF, the kit's by default")
    args = parser.parse_args(argv)
    try:
        results = check(args.gds, read_paths(args.paths), args.lef)
    except (WiringError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
