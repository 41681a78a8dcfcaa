# ------------------------------------------------------------------
# translation.py   one side of a steering quad is the other moved
# ------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

from .. import kit
from .centroid import CONDUCTORS, Traced
from .ring_and_dummy import RuleError, judge, read, region, top_cell

# Nets of side p with their side-n partners, and nets both sides share
PAIRS = (("cp", "cn"), ("ep", "en"))
SHARED = ("dump", "bl", "bd")


def cores(cell):
    """(side p box, side n box, shift in dbu): the two halves of the one matched-group marker."""
    markers = list(region(cell, kit.MATCHED_GROUP).each())
    if len(markers) != 1:
        raise RuleError(f"{cell.name} has {len(markers)} matched-group markers; a quad has exactly one")
    marker = markers[0]
    if not marker.is_box():
        raise RuleError(f"{cell.name}: the matched-group marker is no rectangle")
    box = marker.bbox()
    if box.width() % 2:
        raise RuleError(f"{cell.name}: the marker is {box.width()} dbu wide and has no middle on the grid")
    shift = box.width() // 2
    side_p = db.Box(box.left, box.bottom, box.left + shift, box.top)
    side_n = side_p.moved(shift, 0)
    bodies = region(cell, kit.TRANS)
    counts = [bodies.interacting(db.Region(side)).count() for side in (side_p, side_n)]
    if 0 in counts or counts[0] != counts[1]:
        raise RuleError(f"{cell.name}: the marker halves hold {counts[0]} and {counts[1]} device bodies")
    return side_p, side_n, shift


def difference(first, second, side_p, side_n, shift):
    """Shapes of 'first' inside side p, moved onto side n, against 'second' inside side n."""
    moved = (first & db.Region(side_p)).moved(shift, 0)
    return (moved ^ (second & db.Region(side_n))).merged()


def _describe(found):
    box = found.bbox()
    return (f"{found.count()} pieces, {found.area() * kit.DBU ** 2:.4f} um2 "
            f"on side n within ({box.left * kit.DBU:g}, {box.bottom * kit.DBU:g}; {box.right * kit.DBU:g}, {box.top * kit.DBU:g}) um")


def layer_findings(cell, side_p, side_n, shift):
    """Every drawn layer, device layers included, flattened."""
    layout = cell.layout()
    findings = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index)).merged()
        found = difference(shapes, shapes, side_p, side_n, shift)
        if not found.is_empty():
            findings.append(f"layer {info.layer}/{info.datatype}: side n is not side p moved by "
                            f"{shift * kit.DBU:g} um: {_describe(found)}")
    return findings


def net_shapes(traced, name, spec):
    labels = traced.labels(name)
    if not labels:
        raise RuleError(f"no label {name} in the top cell")
    found = db.Region()
    for metal, point in labels:
        net = traced.l2n.probe_net(traced.layers[metal], point)
        if net is None:
            raise RuleError(f"the label {name} at {point} lies on no {metal[0]}/{metal[1]} shape")
        found += traced.l2n.shapes_of_net(net, traced.layers[spec], True)
    return found.merged()


def net_findings(cell, side_p, side_n, shift, pairs=PAIRS, shared=SHARED):
    """Each side-p net against its side-n partner, and each shared net against itself, per conductor layer."""
    traced = Traced(cell, "emitter")
    findings = []
    for first, second in list(pairs) + [(name, name) for name in shared]:
        for spec in CONDUCTORS + [kit.EMWIND]:
            found = difference(net_shapes(traced, first, spec), net_shapes(traced, second, spec), side_p, side_n, shift)
            if not found.is_empty():
                findings.append(f"net {second} on {spec[0]}/{spec[1]} is not net {first} moved by "
                                f"{shift * kit.DBU:g} um: {_describe(found)}")
        if first != second:
            points = {name: sorted((point.x, point.y) for _, point in traced.labels(name)) for name in (first, second)}
            if [(x + shift, y) for x, y in points[first]] != points[second]:
                findings.append(f"the label {second} is not the label {first} moved by {shift * kit.DBU:g} um")
    return findings


def check(path, cell=None, pairs=PAIRS, shared=SHARED):
    """Findings; an empty list passes."""
    layout = read(path)
    top = top_cell(layout, cell)
    side_p, side_n, shift = cores(top)
    return layer_findings(top, side_p, side_n, shift) + net_findings(top, side_p, side_n, shift, pairs, shared)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Side n of a steering quad against side p moved by half the group.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    return judge(args.gds, check, args.cell, "side n is side p moved, on every layer and net")


if __name__ == "__main__":
    sys.exit(main())
