# ------------------------------------------------------------------
# layout.py     vga_driver top cell: placement, routing and pins
# ------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from .. import generate, kit
from . import cells
from .route import Router, cuts_for, width_for
from .schematic import ROOT, segment
from .sizes import REFERENCE, SIZES, Sizes

COMMAND = "python -m aloft_cells.driver.layout"
OUTPUT = ROOT / "build" / "gds" / "vga_driver.gds"

R0, R90, R180, R270 = 0, 1, 2, 3

# ------------------------------------------------------------------
# Currents for sizing, mA
# ------------------------------------------------------------------

# Top of the iref range and the largest ratio error of each bank group at
# any corner (bank rows of the primitives' run at fast_cold).
REFERENCE_TOP = 109e-6
BANK_ERROR = {"tail1": 0.0429, "tail2": 0.0898, "control": 0.09}


def currents(s: Sizes = SIZES):
    """Largest DC current of each branch in mA; a static input sends a whole tail through one side."""
    reference = REFERENCE_TOP * 1e3
    tail1 = s.tail1 * reference * (1 + BANK_ERROR["tail1"])
    tail2 = s.tail2 * reference * (1 + BANK_ERROR["tail2"])
    control = s.control_tail * reference * (1 + BANK_ERROR["control"])
    load = tail2 * s.load2.resistance / (2 * s.load2.resistance + s.output_load)
    return {"tail1": tail1, "tail2": tail2, "control": control, "reference": reference,
            "bank": tail1 + tail2 + control + reference, "load": load, "base": 0.1}


# ------------------------------------------------------------------
# Ports of a placed primitive
# ------------------------------------------------------------------

RING_N = (240, 1240)    # n-well ring strip, in from the cell's outline
RING_P = (2080, 2680)   # p+ ring strip
PORT_LAYERS = (10, 30, 67, 134)
METAL_OF = {8: 1, 10: 2, 30: 3, 50: 4, 67: 5, 126: 6, 134: 7}


@dataclasses.dataclass
class Placed:
    name: str
    cell: db.Cell
    trans: db.Trans

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)

    def port(self, name):
        """(metal, box) of a port's shape in top coordinates."""
        found = self.ports().get(name)
        if found is None:
            raise KeyError(f"{self.name} ({self.cell.name}) has no port {name}")
        metal, box = found
        return metal, box.transformed(self.trans)

    def ports(self):
        if not hasattr(self, "_ports"):
            layout = self.cell.layout()
            found = {}
            for number in PORT_LAYERS:
                text_layer = layout.find_layer(number, kit.TEXT)
                metal_layer = layout.find_layer(number, 0)
                if text_layer is None or metal_layer is None:
                    continue
                region = db.Region(self.cell.begin_shapes_rec(metal_layer)).merged()
                for shape in self.cell.shapes(text_layer).each():
                    if not shape.is_text():
                        continue
                    point = db.Point(shape.text.x, shape.text.y)
                    for polygon in region.each():
                        if polygon.inside(point):
                            found[shape.text.string] = (METAL_OF[number], polygon.bbox())
            self._ports = found
        return self._ports

    def label(self, name):
        """(x, y) in um of a port's label in top coordinates."""
        layout = self.cell.layout()
        for number in PORT_LAYERS:
            text_layer = layout.find_layer(number, kit.TEXT)
            if text_layer is None:
                continue
            for shape in self.cell.shapes(text_layer).each():
                if shape.is_text() and shape.text.string == name:
                    point = self.trans.trans(db.Point(shape.text.x, shape.text.y))
                    return point.x / 1000, point.y / 1000
        raise KeyError(f"{self.name} ({self.cell.name}) has no label {name}")

    def ring(self, kind, side):
        """Box of one side's strip of the n-well ('n', vdd) or p+ ('p', vss) ring, in top coordinates."""
        low, high = RING_N if kind == "n" else RING_P
        b = self.cell.bbox()
        strips = {"bottom": db.Box(b.left + high, b.bottom + low, b.right - high, b.bottom + high),
                  "top": db.Box(b.left + high, b.top - high, b.right - high, b.top - low),
                  "left": db.Box(b.left + low, b.bottom + high, b.left + high, b.top - high),
                  "right": db.Box(b.right - high, b.bottom + high, b.right - low, b.top - high)}
        return strips[side].transformed(self.trans)


def outward(placed, side):
    """The side of the outline, in top coordinates, that a cell-local side faces after rotation."""
    vectors = {"bottom": (0, -1), "top": (0, 1), "left": (-1, 0), "right": (1, 0)}
    x, y = vectors[side]
    turned = db.Trans(placed.trans.rot, False, 0, 0).trans(db.Point(x, y))
    return {v: k for k, v in vectors.items()}[(turned.x, turned.y)]


# ------------------------------------------------------------------
# Primitives and floorplan
# ------------------------------------------------------------------

def make_cells(layout, s: Sizes = SIZES):
    """{instance: cell} with every primitive generated at its driver size, the dividers sharing one cell."""
    made, by_name = {}, {}
    for instance, (name, generator, given) in cells.cells(s).items():
        if name not in by_name:
            chosen = generate.make_params(generator, given)
            by_name[name] = generate.module(generator).build(layout, chosen, name)
        made[instance] = by_name[name]
    divider = made.pop("xdiv")
    for k in range(sum(s.divider_legs)):
        made[f"xdiv{k + 1}"] = divider
    return made


def load_cell(layout, s: Sizes = SIZES):
    width, length = segment(s.output_load, 1, s.output_load_width)
    from ..layout import pcells
    return pcells.device(layout, "rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b=0)


def um(value):
    return int(round(value * 1000 / 5)) * 5


def corner(cell, left, top):
    """Origin that puts the cell's top-left corner at (left, top), so a larger cell grows right and down."""
    box = cell.bbox()
    return left - box.left / 1000, top - box.top / 1000


def floorplan(made, s: Sizes = SIZES):
    """{instance: Placed}; positions in um of each primitive's own origin, and its rotation.

    Stage 1 is one column on x = 0, stage 2 stands on its end to the right
    with its base trunks at the two ends, and its emitter network, loads
    and output sit to the right of it.  The interface and dividers sit at
    the left, the bank under stage 2.
    """
    stage2_y = STAGE2_Y
    plan = {
        "xre1":    (R0, 0.0, 0.0),
        "xin":     (R0, 0.0, 76.0),
        "xquad":   (R0, 0.0, 147.0),
        "xrc1":    (R0, 0.0, 172.0),
        "xstage2": (R270, 85.0, stage2_y),
        "xre2":    (R270, 109.7, stage2_y - 3.5),
        "xce":     (R270, 163.8, stage2_y),
        "xrc2":    (R270, 217.0, stage2_y - 3.0),
        "xbank":   (R0, *corner(made["xbank"], 98.72, 81.78)),
        "xcg":     (R0, CONTROL_X + 2.0, 122.0),
        "xrs":     (R0, -178.0, 122.0),
        "xrl":     (R0, CONTROL_X, 145.0),
    }
    for k in range(sum(s.divider_legs)):
        plan[f"xdiv{k + 1}"] = (R0 if k % 2 == 0 else R180, -95.0 - 24.0 * k, 0.0 if k % 2 == 0 else 95.89)
    placed = {}
    for instance, (rotation, x, y) in plan.items():
        placed[instance] = Placed(instance, made[instance], db.Trans(rotation, False, um(x), um(y)))
    return placed


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

def box_um(box):
    return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000


class Top:
    """The top cell: placed primitives, the output load, wires, ties, rails and pins."""

    def __init__(self, layout, s: Sizes = SIZES, name="vga_driver"):
        self.layout = layout
        self.s = s
        self.cell = layout.create_cell(name)
        self.router = Router(self.cell)
        self.current = currents(s)
        made = make_cells(layout, s)
        self.placed = floorplan(made, s)
        self.floor = min(box_um(self.placed[name].box)[1] for name in ("xre1", "xbank"))
        self.rail_bottom = (self.floor - 26.19, self.floor - 18.19)
        self.edge_bottom = self.floor - 42.19
        for placed in self.placed.values():
            self.cell.insert(db.CellInstArray(placed.cell.cell_index(), placed.trans))

    # ------------------------------------------------------------------
    # Drawing helpers, in um
    # ------------------------------------------------------------------

    def box(self, metal, x1, y1, x2, y2, net):
        return self.router.box(metal, um(x1), um(y1), um(x2), um(y2), net)

    def wire(self, metal, points, width, net):
        self.router.wire(metal, [(um(x), um(y)) for x, y in points], um(width), net)

    def stack(self, lower, upper, x1, y1, x2, y2, net, branch=None, endcap="x"):
        current = None if branch is None else self.current[branch]
        return self.router.stack(lower, upper, um(x1), um(y1), um(x2), um(y2), net, endcap=endcap, current=current)

    def port(self, instance, name):
        metal, box = self.placed[instance].port(name)
        return metal, box_um(box)

    def extend(self, instance, name, side, reach, net, width=None):
        """Extend a port's trunk past its end on its own metal; returns the extension (x1, y1, x2, y2)."""
        metal, (x1, y1, x2, y2) = self.port(instance, name)
        if width is not None:
            if side in ("up", "down"):
                middle = (x1 + x2) / 2
                x1, x2 = middle - width / 2, middle + width / 2
            else:
                middle = (y1 + y2) / 2
                y1, y2 = middle - width / 2, middle + width / 2
        if side == "up":
            found = (x1, y2 - 0.5, x2, reach)
        elif side == "down":
            found = (x1, reach, x2, y1 + 0.5)
        elif side == "left":
            found = (reach, y1, x1 + 0.5, y2)
        else:
            found = (x2 - 0.5, y1, reach, y2)
        self.box(metal, *found, net)
        return found

    def land(self, instance, name, x1, x2, net, branch=None, y1=None, y2=None):
        """A Via3 array from Metal4 onto a Metal3 track, over the given span of the track."""
        metal, (tx1, ty1, tx2, ty2) = self.port(instance, name)
        if metal != 3:
            raise ValueError(f"{instance}.{name} is on metal {metal}, not a Metal3 track")
        if tx2 - tx1 > ty2 - ty1:
            low, high = max(x1, tx1), min(x2, tx2)
            if high - low < 0.6:
                raise ValueError(f"{net}: landing {x1}..{x2} misses {instance}.{name} at {tx1}..{tx2}")
            return self.stack(3, 4, low, ty1, high, ty2, net, branch, endcap="x")
        low, high = max(y1, ty1), min(y2, ty2)
        if high - low < 0.6:
            raise ValueError(f"{net}: landing {y1}..{y2} misses {instance}.{name} at {ty1}..{ty2}")
        return self.stack(3, 4, tx1, low, tx2, high, net, branch, endcap="y")

    def centre(self, instance, name):
        _, (x1, y1, x2, y2) = self.port(instance, name)
        return (x1 + x2) / 2, (y1 + y2) / 2

    def width(self, metal, branch):
        return width_for(metal, self.current[branch]) / 1000

    def cuts(self, branch, level=2):
        return cuts_for(level, self.current[branch])

    # ------------------------------------------------------------------
    # Stage 1
    # ------------------------------------------------------------------

    def emitters1(self):
        """e1p and e1n: a Metal5 strap over each emitter trunk, down into the channel and onto RE1's tracks.

        Each track carries a Metal4 plate over its whole length, and both
        drops come down on Metal5 beside RE1's centre, so the two paths are
        mirror images except for the track pitch, which the drop widths even out.
        """
        cell = self.placed["xin"].cell
        metal4 = db.Region(cell.begin_shapes_rec(self.layout.layer(*kit.METAL4)))
        drops = {track: 23.0 - self.port("xre1", track)[1][1] for track in ("a1", "b1")}
        for net, port, track, sign in (("e1p", "e1", "a1", -1), ("e1n", "e2", "b1", 1)):
            _, (tx1, ty1, tx2, ty2) = self.port("xin", port)
            trunk = db.Box(um(tx1), um(ty1), um(tx2), um(ty2))
            local = trunk.transformed(self.placed["xin"].trans.inverted())
            pads = [piece.bbox().transformed(self.placed["xin"].trans) for piece in (metal4 & db.Region(local)).merged().each()]
            if len(pads) < 2:
                raise ValueError(f"{net}: found {len(pads)} emitter pads on the trunk")
            strap = (min(tx1, tx2) - 2.75, max(tx1, tx2) + 4.25) if sign < 0 else (min(tx1, tx2) - 4.25, max(tx1, tx2) + 2.75)
            top = max(p.top for p in pads) / 1000 + 0.5
            for pad in pads:
                self.router.cuts(4, pad, endcap="x")
            self.box(5, strap[0], 15.0, strap[1], top, net)
            _, (rx1, ry1, rx2, ry2) = self.port("xre1", track)
            width = 8.0 * drops[track] / min(drops.values())
            drop = (-1.0 - width, -1.0) if sign < 0 else (1.0, 1.0 + width)
            self.box(5, min(strap[0], drop[0]), 15.0, max(strap[1], drop[1]), 23.0, net)
            self.box(5, drop[0], ry1, drop[1], 23.0, net)
            self.stack(3, 4, rx1, ry1, rx2, ry2, net, branch="tail1")
            self.stack(4, 5, drop[0], ry1, drop[1], ry2, net, branch="tail1")
            self.router.label(5, net, um((strap[0] + strap[1]) / 2), um(19.0))

    def tail1(self):
        """t1: a Metal4 plate over both bottom tracks of RE1, down beside its centre and along to the bank."""
        bar = self.floor - 3.19
        rises = {track: self.port("xre1", track)[1][3] - bar for track in ("a2", "b2")}
        _, (ax1, ay1, ax2, ay2) = self.port("xre1", "a2")
        _, (bx1, by1, bx2, by2) = self.port("xre1", "b2")
        self.box(4, min(ax1, bx1), by1, max(ax2, bx2), ay2, "t1")
        for track in ("a2", "b2"):
            _, (x1, y1, x2, y2) = self.port("xre1", track)
            self.stack(3, 4, x1, y1, x2, y2, "t1", branch="tail1")
        for track, inner in (("a2", (-9.0, -1.0)), ("b2", (1.0, 9.0))):
            _, (_, y1, _, y2) = self.port("xre1", track)
            width = 8.0 * rises[track] / min(rises.values())
            rise = (inner[1] - width, inner[1]) if inner[0] < 0 else (inner[0], inner[0] + width)
            self.box(4, rise[0], bar, rise[1], y2, "t1")
        x1, y1, x2, y2 = self.extend("xbank", "out1", "down", bar - 3.0, "t1")
        self.stack(2, 4, x1, bar - 3.0, x2, bar + 3.0, "t1", branch="tail1", endcap="y")
        self.wire(4, [(-9.0, bar), ((x1 + x2) / 2, bar)], 6.0, "t1")
        self.router.label(4, "t1", um(40.0), um(bar))

    def collectors1(self):
        """c1p and c1n: each collector trunk up out of the pair's ring, then in to the quad's emitter tab."""
        run = 131.5
        for net, port, quad in (("c1p", "c1", "ep"), ("c1n", "c2", "en")):
            x1, y1, x2, y2 = self.extend("xin", port, "up", run + 2.0, net)
            self.stack(2, 3, x1, run - 2.0, x2, run + 2.0, net, branch="tail1", endcap="y")
            qx, qy = self.centre("xquad", quad)
            _, (px1, py1, px2, py2) = self.port("xquad", quad)
            low = min(py1, py2)
            tab = (qx - 2.0, qx + 2.0)
            self.box(2, tab[0], run - 2.0 + 4.0, tab[1], low + 0.5, net)
            self.stack(2, 3, tab[0], run + 2.5, tab[1], run + 6.5, net, branch="tail1", endcap="y")
            self.wire(3, [((x1 + x2) / 2, run), (qx, run)], self.width(3, "tail1") + 0.5, net)
            self.box(3, tab[0], run - 1.5, tab[1], run + 6.5, net)
            self.router.label(3, net, um((x1 + x2) / 2 + (5 if port == "c1" else -5)), um(run))

    def quad_outputs(self):
        """o1p and o1n: each load-side collector up to its RC1 track, and a thin Metal5 branch to stage 2's bases."""
        stack_low, stack_high = 154.5, 157.5
        branch = {}
        for net, port, track, rise in (("o1p", "cp", "a2", 162.5), ("o1n", "cn", "b2", 156.5)):
            _, (px1, py1, px2, py2) = self.port("xquad", port)
            qx = (px1 + px2) / 2
            column = (qx - 2.0, qx + 2.0)
            self.box(2, column[0], py2 - 0.5, column[1], stack_high, net)
            self.stack(2, 4, column[0], stack_low, column[1], stack_high, net, branch="tail1", endcap="x")
            _, (tx1, ty1, tx2, ty2) = self.port("xrc1", track)
            width = 4.0 * (ty2 - stack_low) / min(self.port("xrc1", name)[1][3] - stack_low for name in ("a2", "b2"))
            self.box(4, qx - width / 2, stack_low, qx + width / 2, ty2, net)
            landing = (max(column[0] - 0.5, tx1), max(column[0] - 0.5, tx1) + 6.0)
            self.box(4, landing[0], ty1, landing[1], ty2, net)
            self.land("xrc1", track, *landing, net, branch="tail1")
            self.stack(4, 5, column[0], rise - 1.0, column[1], rise + 1.0, net)
            self.router.label(4, net, um(qx), um((stack_high + ty1) / 2))
            branch[net] = (qx, rise)
        return branch

    def quad_bases(self):
        """bl and dump up out of the quad's ring on the left, bd on the right; dump goes to vdd."""
        x1, y1, x2, y2 = self.extend("xquad", "bl", "up", 157.0, "bl")
        self.stack(2, 4, x1, 154.5, x2, 157.0, "bl", endcap="y")
        bl = ((x1 + x2) / 2, 155.75)
        x1, y1, x2, y2 = self.extend("xquad", "bd", "up", 161.0, "bd")
        self.stack(2, 3, x1, 158.5, x2, 161.0, "bd", endcap="y")
        bd = ((x1 + x2) / 2, 159.75)
        x1, y1, x2, y2 = self.extend("xquad", "dump", "up", 168.0, "vdd")
        self.box(2, x1 - 2.0, 163.0, x2, 168.0, "vdd")
        self.stack(2, 7, x1 - 2.0, 163.0, x2, 168.0, "vdd", branch="tail1")
        return bl, bd, ((x1 + x2) / 2 - 1.0, 165.5)

    # ------------------------------------------------------------------
    # Stage 2
    # ------------------------------------------------------------------

    def bases2(self, branch):
        """o1p to the base trunk at stage 2's top end and o1n to the one at its bottom end, on Metal5."""
        turn = 71.5
        for net, port in (("o1p", "b1"), ("o1n", "b2")):
            x1, y1, x2, y2 = self.extend("xstage2", port, "left", turn - 1.0, net)
            # out of the ring the trunk widens, so the stack up to the branch holds more cuts
            landing = (turn - 1.0, y1 - 1.5, self.placed["xstage2"].box.left / 1000 - 0.2, y2 + 1.5)
            self.box(2, *landing, net)
            self.stack(2, 5, *landing, net)
            qx, rise = branch[net]
            self.wire(5, [(qx, rise), (turn, rise), (turn, (y1 + y2) / 2)], 0.6, net)

    def emitters2(self):
        """e2p and e2n: out of stage 2's ends, down or up a Metal4 column beside RE2 onto its tracks, and to the capacitor array."""
        column = (96.5, 100.5)
        runs = {}
        for net, track, sign in (("e2p", "a1", 1), ("e2n", "b1", -1)):
            _, (tx1, ty1, tx2, ty2) = self.port("xre2", track)
            reach = {name: self.port("xre2", name)[1][2] + 0.6 - column[0] for name in ("a1", "b1")}
            height = 9.75 * reach[track] / min(reach.values())
            runs[net] = (ty2 - height, ty2) if sign > 0 else (ty1, ty1 + height)
        straps = self.stage2_emitter_tracks()
        for net, port, track, cap, sign in (("e2p", "e1", "a1", "t1", 1), ("e2n", "e2", "b1", "t2", -1)):
            # A Metal5 strap on the cell's emitter track, with Via4 all along it,
            # carries the side's current past the track's two-cut joint to its
            # trunk and out to the column over the end dummy.
            ex1, ey1, ex2, ey2 = straps[net]
            self.stack(4, 5, ex1, ey1, ex2, ey2, net, endcap="y")
            band = (ey2 - 7.0, ey2 - 1.0) if sign > 0 else (ey1 + 1.0, ey1 + 7.0)
            self.box(5, ex1, band[0], column[1], band[1], net)
            self.stack(4, 5, column[0], band[0], column[1], band[1], net)
            x1, y1, x2, y2 = self.extend("xstage2", port, "right", column[1] + 0.5, net)
            # The trunks leave the cell at a 1.5 um pitch, so each emitter trunk
            # widens away from its collector trunk only once it is out of the ring.
            exit_box = (column[0], y1, column[1] + 0.5, y2 + 4.0) if sign > 0 else (column[0], y1 - 4.0, column[1] + 0.5, y2)
            self.box(2, self.placed["xstage2"].box.right / 1000 + 0.2, exit_box[1], exit_box[2], exit_box[3], net)
            self.stack(2, 4, *exit_box, net, "tail2")
            _, (tx1, ty1, tx2, ty2) = self.port("xre2", track)
            span = (ty2 - 9.75, ty2) if sign > 0 else (ty1, ty1 + 9.75)
            bar = (y1 + y2) / 2
            self.box(4, column[0], min(bar, span[0]), column[1], max(bar, span[1]), net)
            run = runs[net]
            self.box(4, column[0], run[0], tx2 + 0.6, run[1], net)
            self.land("xre2", track, 0, 0, net, "tail2", *span)
            # a Metal4 plate along the rest of the track, short of the other side's run across it
            other = runs["e2n" if sign > 0 else "e2p"]
            plate = (other[1] + 0.5, span[0]) if sign > 0 else (span[1], other[0] - 0.5)
            self.stack(3, 4, tx1, plate[0], tx2, plate[1], net, "tail2", endcap="y")
            rise = (176.0, 182.0) if sign > 0 else (111.5, 117.5)
            self.stack(4, 7, column[0], rise[0], column[1], rise[1], net)
            cx, cy = self.placed["xce"].label(cap)
            level = 190.0 if sign > 0 else 103.5
            middle = (column[0] + column[1]) / 2
            # the drop into the array stays 2 um wide, between the other group's row tracks
            self.wire(7, [(middle, (rise[0] + rise[1]) / 2), (middle, level), (cx, level)], 4.0, net)
            self.wire(7, [(cx, level), (cx, cy)], 2.0, net)
            self.router.label(4, net, um(middle), um(bar - sign * 4.0))

    def stage2_emitter_tracks(self):
        """{net: (x1, y1, x2, y2)} of stage 2's two Metal4 emitter tracks in top coordinates, e2p's reaching higher."""
        placed = self.placed["xstage2"]
        region = db.Region(placed.cell.begin_shapes_rec(self.layout.layer(*kit.METAL4))).merged()
        tall = sorted((box_um(polygon.bbox().transformed(placed.trans)) for polygon in region.each()
                       if polygon.bbox().width() > 10 * polygon.bbox().height()), key=lambda box: box[3])
        if len(tall) != 2:
            raise ValueError(f"stage 2 shows {len(tall)} emitter tracks, not 2")
        return {"e2n": tall[0], "e2p": tall[1]}

    def middle(self):
        """mid: RE2's two bottom tracks, the capacitor array's common plate and the bank's 1:60 output."""
        _, (ax1, _, ax2, _) = self.port("xre2", "a2")
        _, (bx1, _, bx2, _) = self.port("xre2", "b2")
        left, right = min(ax1, bx1) - 0.5, max(ax2, bx2) + 0.5
        self.box(4, left, 136.5, right, 159.0, "mid")
        for track in ("a2", "b2"):
            self.land("xre2", track, 0, 0, "mid", "tail2", 136.5, 159.0)
        self.stack(4, 5, left, 136.5, right, 159.0, "mid")
        _, (px1, py1, px2, py2) = self.port("xce", "bot")
        self.box(5, left, 142.0, px1 + 1.0, 151.0, "mid")
        x1, y1, x2, y2 = self.extend("xbank", "out2", "up", 88.0, "mid")
        self.stack(2, 5, x1, 82.5, x2, 88.0, "mid", "tail2", endcap="y")
        self.box(5, x1, 82.5, right, 88.0, "mid")
        self.box(5, left, 82.5, right, 155.0, "mid")
        self.router.label(5, "mid", um((left + right) / 2), um(120.0))

    def outputs(self):
        """outp and outn: stage 2's collector trunks to RC2's tracks, the floating load and the pins."""
        width = self.width(4, "tail2")
        load = self.load_pads()
        for net, port, track, sign in (("outp", "c1", "a2", 1), ("outn", "c2", "b2", -1)):
            x1, y1, x2, y2 = self.extend("xstage2", port, "right", 107.0, net)
            self.stack(2, 4, 102.0, y1, 107.0, y2, net, "tail2")
            bar = (y1 + y2) / 2
            _, (tx1, ty1, tx2, ty2) = self.port("xrc2", track)
            tx = (tx1 + tx2) / 2
            span = (ty2 - 9.75, ty2) if sign > 0 else (ty1, ty1 + 9.75)
            self.wire(4, [(102.0 + width / 2, bar), (tx, bar), (tx, span[0] if sign > 0 else span[1])], width, net)
            self.box(4, tx - width / 2, span[0], tx + width / 2, span[1], net)
            self.land("xrc2", track, 0, 0, net, "tail2", *span)
            pad = load[net]
            px = (pad.left + pad.right) / 2000
            self.wire(4, [(tx, bar), (EDGE_RIGHT - width / 2, bar)], width, net)
            edge = pad.bottom / 1000 if sign > 0 else pad.top / 1000
            self.box(4, px - width / 2, min(bar, edge), px + width / 2, max(bar, edge), net)
            self.stack(1, 4, pad.left / 1000, pad.bottom / 1000, pad.right / 1000, pad.top / 1000, net, "load")
            self.router.pin(4, net, um(EDGE_RIGHT - 2.0), um(bar - 1.0), um(EDGE_RIGHT), um(bar + 1.0))

    def load_pads(self):
        """Place the floating load between the output bars; returns its Metal1 end pads by net."""
        cell = load_cell(self.layout, self.s)
        from ..layout import pcells
        pads = sorted(pcells.shapes_on(cell, kit.METAL1), key=lambda box: box.center().y)
        outline = cell.bbox()
        trans = db.Trans(um(LOAD_X) - outline.center().x, um(STAGE2_Y) - outline.center().y)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        self.load_box = outline.transformed(trans)
        return {"outn": pads[0].transformed(trans), "outp": pads[-1].transformed(trans)}

    def loads(self):
        """RC1's and RC2's vdd tracks, each pair under one bar and up to the vdd rail."""
        for instance, branch, span in (("xrc1", "tail1", None), ("xrc2", "tail2", (140.0, 153.0)), ("xrl", "control", "top")):
            _, a = self.port(instance, "a1")
            _, b = self.port(instance, "b1")
            if span in (None, "top"):
                left = -8.0 if span is None else CONTROL_X - 4.0
                box = (left, min(a[1], b[1]) - 0.5, left + 10.0, max(a[3], b[3]) + 0.5)
                for track in ("a1", "b1"):
                    self.land(instance, track, box[0], box[2], "vdd", branch)
            else:
                box = (min(a[0], b[0]) - 0.5, span[0], max(a[2], b[2]) + 0.5, span[1])
                for track in ("a1", "b1"):
                    self.land(instance, track, 0, 0, "vdd", branch, *span)
            self.stack(4, 7, *box, "vdd", branch)
            middle = (box[0] + box[2]) / 2
            self.box(7, middle - 2.0, box[1], middle + 2.0, RAIL_TOP[0] + 1.0, "vdd")

    # ------------------------------------------------------------------
    # Bank and gain-control interface
    # ------------------------------------------------------------------

    def bank(self):
        """iref down to its pin; the interface tail (ti) along the bottom channel and up the left channel."""
        low = self.floor - 14.19
        x1, y1, x2, y2 = self.extend("xbank", "ref", "down", low, "iref")
        self.stack(2, 3, x1, low, x2, low + 3.0, "iref", endcap="y")
        middle = (x1 + x2) / 2
        self.wire(3, [(middle, low + 1.5), (middle, self.edge_bottom + 0.5)], 1.0, "iref")
        self.router.pin(3, "iref", um(middle - 0.5), um(self.edge_bottom), um(middle + 0.5), um(self.edge_bottom + 2.0))
        run = self.floor - 9.69
        x1, y1, x2, y2 = self.extend("xbank", "out3", "down", run - 1.5, "ti")
        self.stack(2, 3, x1, run - 1.5, x2, run + 1.5, "ti", endcap="y")
        self.wire(3, [((x1 + x2) / 2, run), (TI_X, run)], 1.0, "ti")
        self.stack(3, 4, TI_X - 0.5, run - 1.0, TI_X + 0.5, run + 1.0, "ti")
        self.wire(4, [(TI_X, run), (TI_X, TI_Y)], 1.0, "ti")
        self.router.label(3, "ti", um(0.0), um(run))

    def interface(self):
        x1, y1, x2, y2 = self.extend("xcg", "sb", "down", TI_Y - 1.0, "ti")
        self.stack(2, 4, x1, TI_Y - 1.0, x2, TI_Y + 1.0, "ti", endcap="y")
        _, (bx1, by1, bx2, by2) = self.port("xrs", "b2")
        land = bx2 - 4.0
        self.wire(4, [(TI_X, TI_Y), (land, TI_Y), (land, (by1 + by2) / 2)], 1.0, "ti")
        self.land("xrs", "b2", land - 1.0, land + 1.0, "ti")

        # source of A: xcg sa to xrs a1; both legs of xrs in series through sm
        x1, y1, x2, y2 = self.extend("xcg", "sa", "up", 134.5, "sa")
        self.stack(2, 4, x1, 132.0, x2, 134.5, "sa", endcap="y")
        _, (ax1, ay1, ax2, ay2) = self.port("xrs", "a1")
        reach = ax2 - 1.5
        self.wire(4, [((x1 + x2) / 2, 134.0), (reach, 134.0), (reach, (ay1 + ay2) / 2)], 0.6, "sa")
        self.land("xrs", "a1", reach - 1.0, reach + 1.0, "sa")
        _, (ax1, ay1, ax2, ay2) = self.port("xrs", "a2")
        _, (bx1, by1, bx2, by2) = self.port("xrs", "b1")
        bar = ax1 + 1.0
        self.box(4, bar - 0.5, ay1, bar + 1.5, by2, "sm")
        self.land("xrs", "a2", bar - 0.5, bar + 1.5, "sm")
        self.land("xrs", "b1", bar - 0.5, bar + 1.5, "sm")

        # bd and bl: the interface drains, the load tracks of xrl and the quad's bases
        for net, port, track, turn, land_x in (("bd", "da", "b2", 134.0, BD_LANDING), ("bl", "db", "a2", 134.0, 0.5)):
            x1, y1, x2, y2 = self.extend("xcg", port, "up", turn + 1.0, net)
            self.stack(2, 4, x1, turn - 1.5, x2, turn + 1.0, net, endcap="y")
            _, (tx1, ty1, tx2, ty2) = self.port("xrl", track)
            x = CONTROL_X + land_x
            self.wire(4, [((x1 + x2) / 2, turn), (x, turn), (x, (ty1 + ty2) / 2)], 0.6, net)
            self.land("xrl", track, x - 1.0, x + 1.0, net)

    def control_to_quad(self, bl, bd):
        """bl and bd from xrl's tracks to the quad's base trunks, outside the input pair."""
        _, (tx1, ty1, tx2, ty2) = self.port("xrl", "a2")
        x = CONTROL_X - 4.0
        self.land("xrl", "a2", x - 1.0, x + 1.0, "bl")
        self.wire(4, [(x, (ty1 + ty2) / 2), (x, bl[1]), (bl[0], bl[1])], 0.6, "bl")
        _, (tx1, ty1, tx2, ty2) = self.port("xrl", "b2")
        x = CONTROL_X + BD_LANDING
        self.wire(4, [(x, (ty1 + ty2) / 2), (x, bd[1]), (-60.0, bd[1])], 0.6, "bd")
        self.stack(3, 4, -60.5, bd[1] - 0.5, -59.5, bd[1] + 0.5, "bd")
        self.wire(3, [(-60.0, bd[1]), (bd[0], bd[1])], 0.6, "bd")
        self.router.label(4, "bl", um(-70.0), um(bl[1]))
        self.router.label(4, "bd", um(-70.0), um(bd[1]))

    def dividers(self):
        """Bridges between neighbouring dividers, the gate taps to xcg, vdd at the top of the chains, vctrl and vss at the bottom."""
        count = sum(self.s.divider_legs)
        names = [f"xdiv{k + 1}" for k in range(count)]
        chain_a = ["vdd", "ga1", "ga", "ga2", "ga3", "vctrl"]
        chain_b = ["vdd", "gb1", "gb", "gb2", "gb3", "vss"]
        for k in range(count - 1):
            left, right = names[k], names[k + 1]
            for track_out, track_in, chain in (("a2", "a1", chain_a), ("b2", "b1", chain_b)):
                net = chain[k + 1]
                _, (ox1, oy1, ox2, oy2) = self.port(left, track_out)
                _, (ix1, iy1, ix2, iy2) = self.port(right, track_in)
                y = (oy1 + oy2) / 2
                self.land(left, track_out, ox1, ox1 + 4.0, net)
                self.land(right, track_in, ix2 - 4.0, ix2, net)
                self.box(4, ix2 - 4.0, min(oy1, iy1), ox1 + 4.0, max(oy2, iy2), net)
                if net in ("ga", "gb"):
                    self.gate(net, (ox1 + ix2) / 2, y)

        # vdd at the top of the first divider, vctrl and vss at the bottom of the last
        first, last = names[0], names[-1]
        _, (ax1, ay1, ax2, ay2) = self.port(first, "a1")
        _, (bx1, by1, bx2, by2) = self.port(first, "b1")
        box = (ax1 + 1.0, min(ay1, by1) - 0.5, ax1 + 7.0, max(ay2, by2) + 0.5)
        for track in ("a1", "b1"):
            self.land(first, track, box[0], box[2], "vdd")
        self.stack(4, 7, *box, "vdd")
        self.box(7, box[0], box[1], box[2], RAIL_TOP[0] + 1.0, "vdd")
        _, (ax1, ay1, ax2, ay2) = self.port(last, "a2")
        self.land(last, "a2", ax1, ax1 + 3.0, "vctrl")
        self.wire(4, [(ax1 + 1.5, (ay1 + ay2) / 2), (ax1 + 1.5, self.edge_bottom + 0.5)], 1.0, "vctrl")
        self.router.pin(4, "vctrl", um(ax1 + 1.0), um(self.edge_bottom), um(ax1 + 2.0), um(self.edge_bottom + 2.0))
        _, (bx1, by1, bx2, by2) = self.port(last, "b2")
        self.land(last, "b2", bx2 - 4.0, bx2, "vss")
        self.box(4, bx2 - 4.0, self.rail_bottom[1] - 1.0, bx2, by2, "vss")
        self.stack(4, 6, bx2 - 4.0, self.rail_bottom[0], bx2, self.rail_bottom[1], "vss")

    def gate(self, net, x, y):
        """A gate tap up to its trunk of xcg."""
        port = "ga" if net == "ga" else "gb"
        x1, y1, x2, y2 = self.extend("xcg", port, "down", GATE_Y - 1.5, net)
        self.stack(2, 4, x1, GATE_Y - 1.5, x2, GATE_Y + 1.0, net, endcap="y")
        middle = (x1 + x2) / 2
        self.wire(4, [(x, y), (middle, y), (middle, GATE_Y)], 0.6, net)

    # ------------------------------------------------------------------
    # Ring ties, rails and input pins
    # ------------------------------------------------------------------

    def strip(self, instance, kind, side):
        """A ring strip on the given side of the instance as placed."""
        placed = self.placed[instance]
        for local in ("bottom", "top", "left", "right"):
            if outward(placed, local) == side:
                return placed.ring(kind, local)
        raise ValueError(side)

    def tie(self, instance, kind, side, start, stop, branch=None, reach=7.0):
        """Via1 onto one ring strip over [start, stop] along it, Metal2 out past the outline, and a stack up to
        TopMetal1 (vss) or TopMetal2 (vdd) outside the cell; returns the stack's box in um."""
        net, top = ("vss", 6) if kind == "p" else ("vdd", 7)
        strip = box_um(self.strip(instance, kind, side))
        outline = box_um(self.placed[instance].box)
        if side in ("bottom", "top"):
            x1, x2 = start, stop
            if side == "bottom":
                y1, y2 = strip[1], strip[3]
                outer = (outline[1] - reach, outline[1] - 1.0)
            else:
                y1, y2 = strip[1], strip[3]
                outer = (outline[3] + 1.0, outline[3] + reach)
            self.stack(1, 2, x1, y1, x2, y2, net, branch, endcap="x")
            self.box(2, x1, min(y1, outer[0]), x2, max(y2, outer[1]), net)
            found = (x1, outer[0], x2, outer[1])
        else:
            y1, y2 = start, stop
            x1, x2 = strip[0], strip[2]
            outer = (outline[0] - reach, outline[0] - 1.0) if side == "left" else (outline[2] + 1.0, outline[2] + reach)
            self.stack(1, 2, x1, y1, x2, y2, net, branch, endcap="y")
            self.box(2, min(x1, outer[0]), y1, max(x2, outer[1]), y2, net)
            found = (outer[0], y1, outer[1], y2)
        self.stack(2, top, *found, net, branch)
        return found

    def strap(self, found, net, to):
        """A TopMetal strap from a tie's stack straight to the rail: 'down' for vss, 'up' for vdd."""
        metal = 6 if net == "vss" else 7
        x1, y1, x2, y2 = found
        if to in ("down", "up"):
            rail = self.rail_bottom if to == "down" else RAIL_TOP
            low, high = (rail[0], y2) if to == "down" else (y1, rail[1])
            self.box(metal, x1, low, x2, high, net)
        else:
            edge = (EDGE_LEFT, EDGE_LEFT + SPINE) if to == "left" else (EDGE_RIGHT - SPINE, EDGE_RIGHT)
            low, high = (edge[0], x2) if to == "left" else (x1, edge[1])
            self.box(metal, low, y1, high, y2, net)

    def ties(self):
        """Every ring to its supply: the p+ ring to vss on TopMetal1, the n-well ring to vdd on TopMetal2."""
        plan = [
            # instance  kind side      from    to      strap   branch
            ("xre1",    "p", "bottom", -50.0,  -40.0,  "down",  None),
            ("xre1",    "n", "bottom", -70.0,  -60.0,  "down",  None),
            ("xin",     "p", "left",    55.0,   65.0,  "left",  None),
            ("xin",     "n", "left",    72.0,   82.0,  "left",  None),
            ("xquad",   "p", "right",  142.5,  151.5,  "up",    None),
            ("xquad",   "n", "left",   142.5,  151.5,  "up",    None),
            ("xrc1",    "p", "left",   166.0,  176.0,  "up",    None),
            ("xrc1",    "n", "top",     -6.0,    0.0,  "up",    None),
            ("xstage2", "p", "bottom",  80.0,   90.0,  "down",  None),
            ("xstage2", "n", "top",     80.0,   90.0,  "up",    None),
            ("xce",     "p", "right",  125.0,  135.0,  "right", None),
            ("xce",     "n", "right",  165.0,  180.0,  "right", None),
            ("xrc2",    "p", "top",    221.0,  224.5,  "up",    None),
            ("xrc2",    "n", "bottom", 221.0,  224.5,  "down",  None),
            ("xbank",   "p", "bottom", 112.0,  130.0,  "down",  "bank"),
            ("xbank",   "p", "bottom", 136.0,  154.0,  "down",  "bank"),
            ("xbank",   "p", "bottom", 160.0,  178.0,  "down",  "bank"),
            ("xbank",   "n", "right",   10.0,   30.0,  "right", None),
            ("xcg",     "p", "left",   116.0,  126.0,  "left",  None),
            ("xcg",     "n", "right",  116.0,  126.0,  "up",    None),
            ("xrs",     "p", "left",   116.0,  126.0,  "left",  None),
            ("xrs",     "n", "top",   -182.0, -176.0,  "up",    None),
            ("xrl",     "p", "left",   150.0,  160.0,  "left",  None),
            ("xrl",     "n", "top",   -140.0, -126.0,  "up",    None),
        ]
        for k in range(sum(self.s.divider_legs)):
            x = -95.0 - 24.0 * k
            last = k == sum(self.s.divider_legs) - 1
            plan.append((f"xdiv{k + 1}", "p", "bottom", x - 1.5 if last else x - 8.0, x + 2.5 if last else x - 2.0, "down", None))
            plan.append((f"xdiv{k + 1}", "n", "bottom", x + 4.5 if last else x + 2.0, x + 8.4 if last else x + 8.0, "down", None))
        # xcg's n-ring strap runs up beside the dividers' 6 um vdd feed for
        # 95 um; at 5 um wide it keeps the 5 um of space that TopMetal2 needs
        # beside a line wider than 5 um over a run of more than 50 um.
        reach = {("xcg", "n"): 6.0}
        for instance, kind, side, start, stop, to, branch in plan:
            net = "vss" if kind == "p" else "vdd"
            found = self.tie(instance, kind, side, start, stop, branch, reach.get((instance, kind), 7.0))
            self.strap(found, net, to)
        self.bridge("xstage2", "xre2", 144.0, 146.0, 148.0, 150.0)

    def bridge(self, left, right, p_low, p_high, n_low, n_high):
        """Join two neighbours' rings on Metal2 across the gap between them, where no strap can reach one."""
        for kind, low, high in (("p", p_low, p_high), ("n", n_low, n_high)):
            net = "vss" if kind == "p" else "vdd"
            a = box_um(self.strip(left, kind, "right"))
            b = box_um(self.strip(right, kind, "left"))
            self.stack(1, 2, a[0], low, a[2], high, net, endcap="y")
            self.stack(1, 2, b[0], low, b[2], high, net, endcap="y")
            self.box(2, a[0], low, b[2], high, net)

    def rails(self):
        """vdd on TopMetal2 and vss on TopMetal1, each a ring of rails and spines around the block."""
        for metal, net in ((6, "vss"), (7, "vdd")):
            self.box(metal, EDGE_LEFT, self.rail_bottom[0], EDGE_RIGHT, self.rail_bottom[1], net)
            self.box(metal, EDGE_LEFT, RAIL_TOP[0], EDGE_RIGHT, RAIL_TOP[1], net)
            self.box(metal, EDGE_LEFT, self.rail_bottom[0], EDGE_LEFT + SPINE, RAIL_TOP[1], net)
            self.box(metal, EDGE_RIGHT - SPINE, self.rail_bottom[0], EDGE_RIGHT, RAIL_TOP[1], net)
            middle = (RAIL_TOP[0] + RAIL_TOP[1]) / 2
            self.router.pin(metal, net, um(0.0), um(middle - 1.0), um(4.0), um(middle + 1.0))

    def inputs(self):
        """inp and inn from the base trunks down into the channel over RE1 and out to the left edge."""
        # Each input runs 4 um wide on Metal3, doubled on Metal4 up to the ti
        # column, because its resistance and the pair's input capacitance set
        # a pole of their own.
        for net, port, level in (("inp", "b1", 23.0), ("inn", "b2", 17.0)):
            x1, y1, x2, y2 = self.extend("xin", port, "down", level - 2.0, net)
            self.stack(2, 4, x1, level - 2.0, x2, level + 2.0, net, endcap="y")
            self.box(3, EDGE_LEFT, level - 2.0, x2, level + 2.0, net)
            self.stack(3, 4, TI_X + 2.0, level - 2.0, x1 - 0.5, level + 2.0, net)
            self.router.pin(3, net, um(EDGE_LEFT), um(level - 0.5), um(EDGE_LEFT + 2.0), um(level + 0.5))

    def draw(self):
        self.emitters1()
        self.tail1()
        self.collectors1()
        branch = self.quad_outputs()
        bl, bd, dump = self.quad_bases()
        self.box(7, dump[0] - 1.5, dump[1] - 2.5, dump[0] + 1.5, RAIL_TOP[1], "vdd")
        self.bases2(branch)
        self.emitters2()
        self.middle()
        self.outputs()
        self.loads()
        self.bank()
        self.interface()
        self.control_to_quad(bl, bd)
        self.dividers()
        self.ties()
        self.rails()
        self.inputs()
        return self.cell


# ------------------------------------------------------------------
# Outline, rails and fixed routing positions, um
# ------------------------------------------------------------------

EDGE_LEFT, EDGE_RIGHT = -215.0, 260.0
RAIL_TOP = (211.0, 219.0)
SPINE = 8.0
STAGE2_Y = 146.75
LOAD_X = 240.0
TI_X, TI_Y = -82.7, 110.0
GATE_Y = 107.0
CONTROL_X = -133.0
BD_LANDING = -6.0


def build(path=OUTPUT, s: Sizes = SIZES):
    from ..layout import pcells
    layout = pcells.new_layout()
    top = Top(layout, s)
    top.draw()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    build(args.output)
    print(f"wrote {args.output}")
    return 0


# ------------------------------------------------------------------
# Tables for the own layout checks
# ------------------------------------------------------------------

def terminal_currents(s: Sizes = SIZES):
    """{(cell, port): mA}, the largest DC current at each primitive port and top-level pin."""
    c = currents(s)
    tail1, tail2, control, base = c["tail1"], c["tail2"], c["control"], c["base"]
    divider = s.divider_legs and 3.63 / (sum(s.divider_legs) * s.divider.resistance) * 1e3
    names = {instance: name for instance, (name, _, _) in cells.cells(s).items()}
    ports = {
        "xin":     {"c1": tail1, "c2": tail1, "e1": tail1, "e2": tail1, "b1": base, "b2": base},
        "xre1":    {"a1": tail1, "b1": tail1, "a2": tail1, "b2": tail1},
        "xquad":   {"cp": tail1, "cn": tail1, "ep": tail1, "en": tail1, "dump": tail1, "bl": base, "bd": base},
        "xrc1":    {"a1": tail1, "b1": tail1, "a2": tail1, "b2": tail1},
        "xstage2": {"c1": tail2, "c2": tail2, "e1": tail2, "e2": tail2, "b1": base, "b2": base},
        "xre2":    {"a1": tail2, "b1": tail2, "a2": tail2, "b2": tail2},
        "xce":     {"t1": 0.0, "t2": 0.0, "bot": 0.0},
        "xrc2":    {"a1": tail2, "b1": tail2, "a2": tail2, "b2": tail2},
        "xbank":   {"ref": c["reference"], "out1": tail1, "out2": tail2, "out3": control, "vss": c["bank"]},
        "xcg":     {"da": control, "db": control, "sa": control, "sb": control, "ga": 0.0, "gb": 0.0},
        "xrs":     {"a1": control, "b1": control, "a2": control, "b2": control},
        "xrl":     {"a1": control, "b1": control, "a2": control, "b2": control},
        "xdiv":    {"a1": divider, "b1": divider, "a2": divider, "b2": divider},
    }
    table = {}
    for instance, found in ports.items():
        for port, value in found.items():
            table[(names[instance], port)] = value
        for port in ("vss", "vdd"):
            table.setdefault((names[instance], port), 0.0)
    supply = 2 * tail1 + tail1 + 2 * tail2 + 2 * control + 2 * divider
    table.update({("vga_driver", "vdd"): supply, ("vga_driver", "vss"): c["bank"] + divider,
                  ("vga_driver", "iref"): c["reference"], ("vga_driver", "vctrl"): divider,
                  ("vga_driver", "inp"): base, ("vga_driver", "inn"): base,
                  ("vga_driver", "outp"): 0.0, ("vga_driver", "outn"): 0.0})
    return table


# Each pair path: name, p side and n side as (start, end) terminals, and the
# most one side may hold in ohm.  The emitter and degeneration paths of the
# input pair allow a quarter of RE1, the load returns a hundredth of RC1,
# stage 2 a tenth of RE2, and the tail paths the 20 mV of headroom that
# 4 mA leaves at the tail drain.
def pair_paths(s: Sizes = SIZES):
    names = {instance: name for instance, (name, _, _) in cells.cells(s).items()}

    def side(first, second):
        return ((names[first[0]], first[1]), (names[second[0]], second[1]))

    return [
        ("e1", side(("xin", "e1"), ("xre1", "a1")), side(("xin", "e2"), ("xre1", "b1")), s.degeneration1.resistance / 4),
        ("t1", side(("xre1", "a2"), ("xbank", "out1")), side(("xre1", "b2"), ("xbank", "out1")), 5.0),
        ("o1", side(("xquad", "cp"), ("xrc1", "a2")), side(("xquad", "cn"), ("xrc1", "b2")), s.load1.resistance / 100),
        ("e2", side(("xstage2", "e1"), ("xre2", "a1")), side(("xstage2", "e2"), ("xre2", "b1")), s.degeneration2.resistance / 10),
        ("mid", side(("xre2", "a2"), ("xbank", "out2")), side(("xre2", "b2"), ("xbank", "out2")), 5.0),
    ]
