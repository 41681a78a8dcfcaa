# ------------------------------------------------------------------
# centroid.py   device-group centroids traced from a generated GDS
# ------------------------------------------------------------------

import argparse
import sys
from fractions import Fraction

import klayout.db as db

from .. import kit
from .ring_and_dummy import RuleError, read, top_cell

CONDUCTORS = [kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4, kit.VIA4, kit.METAL5,
              kit.TOPVIA1, kit.TOPMETAL1, kit.TOPVIA2, kit.TOPMETAL2]
TOLERANCE_DBU = 1


# How a net reaches the device shape whose centroid is taken: the metal it
# leaves, the layers in between and the shape itself
REACH = {
    "emitter": (kit.METAL1, [], kit.EMWIND),
    "collector": (kit.METAL1, [kit.CONT, kit.ACTIV], kit.TRANS),
    "drain": (kit.METAL1, [kit.CONT], "diffusion"),
    "resistor": (kit.METAL1, [kit.CONT, kit.GATPOLY], kit.RES_BODY),
    "capacitor": (kit.TOPMETAL1, [kit.VMIM], kit.MIM),
}


class Traced:
    """Connectivity of the metal stack down to one kind of device shape."""

    def __init__(self, cell, reach="emitter"):
        if reach not in REACH:
            raise RuleError(f"no way to reach '{reach}'; known: {', '.join(REACH)}")
        start, bridge, device = REACH[reach]
        self.cell = cell
        layout = cell.layout()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for spec in CONDUCTORS + bridge + [kit.ACTIV, kit.GATPOLY, kit.EMWIND, kit.TRANS, kit.RES_BODY, kit.MIM]:
            if spec in self.layers:
                continue
            index = layout.find_layer(*spec)
            name = f"layer_{spec[0]}_{spec[1]}"
            self.layers[spec] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        if device == "diffusion":
            self.device = self.layers[kit.ACTIV] - self.layers[kit.GATPOLY]
            self.l2n.register(self.device, "diffusion")
        else:
            self.device = self.layers[device]
        for spec in CONDUCTORS:
            self.l2n.connect(self.layers[spec])
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        chain = [self.layers[start]] + [self.layers[spec] for spec in bridge] + [self.device]
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(upper)
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

    def labels(self, name):
        """(metal layer, point) of every top-cell label with this text."""
        layout = self.cell.layout()
        found = []
        for number, metal in kit.METALS.items():
            index = layout.find_layer(metal[0], kit.TEXT)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text() and shape.text_string == name:
                    found.append((metal, shape.text_pos))
        return found

    def region_of(self, name):
        """Device-layer shapes on the net that carries the label."""
        found = db.Region()
        for metal, point in self.labels(name):
            net = self.l2n.probe_net(self.layers[metal], point)
            if net is None:
                raise RuleError(f"the label {name} at {point} lies on no {metal[0]}/{metal[1]} shape")
            found += self.l2n.shapes_of_net(net, self.device, True)
        return found.merged()


def _moments(points):
    """Signed area and first moments of one closed contour (shoelace)."""
    area = mx = my = 0
    for a, b in zip(points, points[1:] + points[:1]):
        cross = a.x * b.y - b.x * a.y
        area += cross
        mx += (a.x + b.x) * cross
        my += (a.y + b.y) * cross
    return area, mx, my


def centroid(region):
    """Area-weighted centroid in dbu, as exact fractions."""
    area = mx = my = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        for n, points in enumerate(contours):
            twice, first_x, first_y = _moments(points)
            sign = (1 if twice > 0 else -1) * (1 if n == 0 else -1)
            area += sign * twice
            mx += sign * first_x
            my += sign * first_y
    if area == 0:
        raise RuleError("the group has no device shape")
    return Fraction(mx, 3 * area), Fraction(my, 3 * area)


def group_centroids(path, groups, reach="emitter", cell=None):
    layout = read(path)
    top = top_cell(layout, cell)
    traced = Traced(top, reach)
    found = {}
    for name in groups:
        if not traced.labels(name):
            raise RuleError(f"{path}: no label {name} in the top cell")
        shapes = traced.region_of(name)
        if shapes.is_empty():
            raise RuleError(f"{path}: the net {name} reaches no {reach} shape")
        found[name] = (centroid(shapes), shapes.count())
    return found


def check(path, groups, reach="emitter", cell=None, tolerance=TOLERANCE_DBU):
    """(passed, line): every group's centroid within the tolerance of every other's."""
    found = group_centroids(path, groups, reach, cell)
    points = {name: point for name, (point, _) in found.items()}
    worst = max((max(abs(a[0] - b[0]), abs(a[1] - b[1])), first, second)
                for first, a in points.items() for second, b in points.items() if first < second)
    text = ", ".join(f"{name} ({float(point[0]):.2f}, {float(point[1]):.2f}) nm from {found[name][1]} shapes"
                     for name, point in points.items())
    return worst[0] <= tolerance, f"largest offset {float(worst[0]):.3f} nm between {worst[1]} and {worst[2]}: {text}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Centroids of device groups traced from their port labels.")
    parser.add_argument("gds")
    parser.add_argument("groups", nargs="+", help="port labels of the groups, such as e1 e2")
    parser.add_argument("--reach", default="emitter", choices=sorted(REACH))
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    if len(args.groups) < 2:
        print("ERROR: name at least two groups")
        return 2
    try:
        passed, line = check(args.gds, args.groups, args.reach, args.cell)
    except RuleError as error:
        print(f"ERROR {args.gds}: {error}")
        return 1
    print(f"{'PASS' if passed else 'FAIL'}  {args.gds}: {line}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
