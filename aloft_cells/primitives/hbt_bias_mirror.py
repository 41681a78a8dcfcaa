# ------------------------------------------------------------------
# hbt_bias_mirror.py   1:5 resistor-ratioed npn13G2 mirror
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import pcells
from ..layout import ring as rings
from ..layout import trunks
from ..layout.draw import Canvas, nm
from ..layout.npn import STUB, Unit

PORTS = ("ref", "out", "vss", "vdd")

# Reference R at the centre, outputs Q around it with their centroid on R,
# D for dummies; every row gets one more dummy at each end.
PATTERN = ("QQD",
           "DRQ",
           "QDQ")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the npn's bounding-box centre
# ------------------------------------------------------------------

TRACK = 600
TRACK_GAP = 300
TRACK_OFFSET = 400
EMITTER_X = -1200       # emitter stub, clear of the base stub at x = 0
BAND_GAP = 400          # npn slot edge to resistor EXTBlock (EXTB.c 0.31)
RAIL = 800              # vss rail in Metal1 under each resistor row
RING_CLEARANCE = 500


@dataclasses.dataclass(frozen=True)
class Params:
    nx: int = 2
    resistor_width: float = 1.0     # um, each unit's emitter resistor (5R)
    resistor_length: float = 5.5
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.emitters("nx", self.nx)
        params.length("resistor_width", self.resistor_width, 0.5)
        params.length("resistor_length", self.resistor_length, 0.5)
        if self.resistor_length + 1.5 > 8.0:
            raise params.ParameterError("resistor_length", f"{self.resistor_length} um does not fit under one npn13G2 unit")
        self.ring.check()
        return self


class Resistor:
    """An rppd turned to lie along x, centred on its body, with its two head pads."""

    def __init__(self, layout, width, length):
        self.cell = pcells.device(layout, "rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b=0)
        body = db.Point(nm(width) // 2, nm(length) // 2)
        self.place_trans = db.Trans(db.Trans.R90) * db.Trans(-body.x, -body.y)
        pads = [pad.transformed(self.place_trans) for pad in pcells.shapes_on(self.cell, kit.METAL1)]
        if len(pads) < 2:
            raise kit.KitError("rppd is not drawn as expected: no head pads found")
        self.left = min(pads, key=lambda box: box.center().x)
        self.right = max(pads, key=lambda box: box.center().x)
        self.outline = self.cell.bbox().transformed(self.place_trans)


class Mirror:
    def __init__(self, layout, p: Params):
        self.p = p
        self.unit = Unit.make(layout, p.nx)
        self.resistor = Resistor(layout, p.resistor_width, p.resistor_length)
        w, h = self.unit.width, self.unit.height
        self.band = self.resistor.outline.height() + 2 * BAND_GAP + RAIL
        self.pitch_y = h + self.band
        self.columns = len(PATTERN[0]) + 2
        self.x_left = -self.columns * w // 2
        self.y_top = len(PATTERN) * self.pitch_y // 2
        collector, base = self.unit.collector, self.unit.base
        near = collector.top + TRACK_OFFSET
        self.c_tracks = {"ref": (near, near + TRACK), "out": (near + TRACK + TRACK_GAP, near + 2 * TRACK + TRACK_GAP)}
        low = base.bottom - TRACK_OFFSET
        self.b_track = (low - TRACK, low)
        self.resistor_y = -h // 2 - BAND_GAP - self.resistor.outline.top
        self.rail = (-h // 2 - self.band, -h // 2 - self.band + RAIL)

    def column_x(self, column):
        return self.x_left + column * self.unit.width + self.unit.width // 2

    def row_y(self, row):
        """y of the npn centre of a row, top row first."""
        return self.y_top - row * self.pitch_y - self.unit.height // 2

    def trunk(self, net):
        return trunks.span(self.x_left, ("ref", "out").index(net))

    @property
    def inner_box(self):
        outer = self.trunk("out")[0] - RING_CLEARANCE
        return db.Box(outer, -self.y_top - RING_CLEARANCE, -outer, self.y_top + RING_CLEARANCE)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        for r, pattern in enumerate(PATTERN):
            self.draw_row(canvas, "D" + pattern + "D", self.row_y(r))
        for net in ("ref", "out"):
            trunks.draw(canvas, self.trunk(net), self.y_top, net)
        rings.label(canvas, rings.draw(canvas, self.inner_box, self.p.ring))
        group = db.Box(self.x_left + self.unit.width, -self.y_top, -self.x_left - self.unit.width, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_row(self, canvas, pattern, y):
        row = canvas.moved(db.Trans(0, y))
        ring = self.inner_box
        row.box(kit.METAL1, ring.left - 10, self.rail[0], ring.right + 10, self.rail[1])
        for column, role in enumerate(pattern):
            x = self.column_x(column)
            slot = row.moved(db.Trans(x, 0))
            self.unit.place(slot)
            slot.place(self.resistor.cell, db.Trans(0, self.resistor_y) * self.resistor.place_trans)
            self.draw_emitter(slot)
            if role == "D":
                self.unit.short(slot, 1)
                self.draw_to_rail(slot, self.resistor.left)
            else:
                self.draw_unit(slot, "ref" if role == "R" else "out")
            self.draw_to_rail(slot, self.resistor.right)
        end = self.column_x(self.columns - 2) + STUB
        for net, (low, high) in [*self.c_tracks.items(), ("ref", self.b_track)]:
            left, right = self.trunk(net)
            row.box(kit.METAL3, left, low, end, high)
            row.via(2, 3, left, low, right, high)

    def draw_unit(self, slot, collector_net):
        self.unit.wire(slot, self.c_tracks[collector_net], self.b_track)

    def draw_emitter(self, slot):
        """Emitter plate down to the resistor's left head, in Metal2."""
        plate = self.unit.emitter
        pad = self.resistor.left.transformed(db.Trans(0, self.resistor_y))
        x1, x2 = EMITTER_X - STUB, EMITTER_X + STUB
        slot.box(kit.METAL2, x1, pad.center().y - STUB, x2, plate.bottom + 200)
        slot.box(kit.METAL2, min(x1, pad.left), pad.bottom, x2, pad.top)
        slot.via(1, 2, pad.left, pad.bottom, pad.right, pad.top)

    def draw_to_rail(self, slot, head):
        pad = head.transformed(db.Trans(0, self.resistor_y))
        slot.box(kit.METAL1, pad.left, self.rail[1] - 10, pad.right, pad.top)


def build(layout, p: Params, name="hbt_bias_mirror"):
    p.check()
    top = layout.create_cell(name)
    Mirror(layout, p).draw(top)
    return top
