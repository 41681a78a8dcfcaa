#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout_checks.py  current density and pair paths of vga_driver
# ------------------------------------------------------------------
# Run by signoff as a command bench without corners: it reads the GDS
# that 'make layout' wrote and prints the figures of one check.  The
# netlist under test must have the GDS's pins as its ports, so the figures
# belong to the circuit that the other benches simulate.

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aloft_cells.analysis import current_density, path_resistance  # noqa: E402
from aloft_cells.analysis.gds_wiring import WiringError  # noqa: E402
from aloft_cells.driver import layout  # noqa: E402

GDS = ROOT / "build" / "gds" / "vga_driver.gds"


def density(gds):
    found = current_density.check(gds, layout.terminal_currents())
    worst = found.worst
    return [f"worst_ratio = {found.worst_ratio:.4f}",
            f"elements = {len(found.elements)}",
            f"* worst: {worst.net} {worst.title}, {worst.drawn:g} drawn, {worst.needed:g} needed"]


def paths(gds):
    pairs = [path_resistance.PairPath(name, p, n, total) for name, p, n, total in layout.pair_paths()]
    results = path_resistance.check(gds, pairs)
    lines = []
    for result in results:
        name = result.path.name
        lines += [f"{name}p_ohm = {result.p.ohm:.4f}", f"{name}n_ohm = {result.n.ohm:.4f}",
                  f"{name}_difference_mohm = {result.difference * 1000:.2f}"]
    worst_difference = max(result.difference for result in results)
    worst_total = max(max(result.p.ohm, result.n.ohm) / result.path.total for result in results)
    return lines + [f"worst_difference_mohm = {worst_difference * 1000:.2f}", f"worst_total_ratio = {worst_total:.4f}"]


def pins(gds):
    """Names of the texts inside pin boxes of the GDS's top cell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        boxes = [shape.bbox() for shape in top.shapes(layout.layer(info.layer, 2)).each() if not shape.is_text()]
        for shape in top.shapes(index).each():
            if shape.is_text() and any(box.contains(db.Point(shape.text.x, shape.text.y)) for box in boxes):
                found.add(shape.text.string)
    return top.name, found


def same_circuit(gds, netlist):
    """Fail unless the netlist holds the GDS's top cell with the pins as its ports."""
    cell, found = pins(gds)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            if set(words[2:]) != found:
                raise WiringError(f"the netlist's {cell} has ports {sorted(words[2:])}, the layout's pins are {sorted(found)}")
            return
    raise WiringError(f"the netlist holds no subcircuit {cell}")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("density", "paths"):
        print("usage: layout_checks.py density|paths [GDS]", file=sys.stderr)
        return 2
    gds = Path(argv[2]) if len(argv) == 3 else GDS
    if not gds.is_file():
        print(f"error: no layout at {gds}; run make layout", file=sys.stderr)
        return 1
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print(f"error: SIGNOFF_NETLIST is not a file: {netlist!r}", file=sys.stderr)
        return 1
    try:
        same_circuit(gds, netlist)
        print("\n".join(density(gds) if argv[1] == "density" else paths(gds)))
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
