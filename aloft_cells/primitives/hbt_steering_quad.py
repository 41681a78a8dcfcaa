# ------------------------------------------------------------------
# hbt_steering_quad.py   L+ D+ L- D- npn13G2 steering quad
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import ring as rings
from ..layout import trunks
from ..layout.draw import Canvas
from ..layout.npn import STUB, Unit

PORTS = ("cp", "cn", "dump", "bl", "bd", "ep", "en", "vss", "vdd")

# Slots of one row, dummies at both ends.  Side n is side p moved right by
# two slots, wiring and pins included.
ROW = ("dummy", "load", "dump", "load", "dump", "dummy")
SIDES = {"p": 1, "n": 3}

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's slot centre
# ------------------------------------------------------------------

TRACK = 600         # dump, bl and bd tracks, Metal3
TRACK_GAP = 300
TRACK_OFFSET = 400
COLUMN = 500        # half width of an emitter column, Metal2
PIN = 600           # length of a column's pin at its far end
RING_CLEARANCE = 500


@dataclasses.dataclass(frozen=True)
class Params:
    nx: int = 2
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.emitters("nx", self.nx)
        self.ring.check()
        return self


class Quad:
    def __init__(self, layout, p: Params):
        self.p = p
        self.unit = Unit.make(layout, p.nx)
        w, h = self.unit.width, self.unit.height
        self.x_left = -len(ROW) * w // 2
        self.shift = 2 * w
        collector, base = self.unit.collector, self.unit.base
        near_c = collector.top + TRACK_OFFSET
        near_b = base.bottom - TRACK_OFFSET
        self.tracks = {"dump": (near_c, near_c + TRACK),
                       "bl": (near_b - TRACK, near_b),
                       "bd": (near_b - 2 * TRACK - TRACK_GAP, near_b - TRACK - TRACK_GAP)}
        self.y_top = h // 2
        self.y_bottom = self.tracks["bd"][0] - TRACK_GAP - PIN
        if near_c + TRACK + TRACK_GAP + PIN > self.y_top:
            raise kit.KitError("the npn13G2 slot has no room for the dump track and the collector pins")

    # ------------------------------------------------------------------
    # Positions
    # ------------------------------------------------------------------

    def column_x(self, column):
        return self.x_left + column * self.unit.width + self.unit.width // 2

    def trunk(self, net):
        if net == "bd":
            left, right = trunks.span(self.x_left, 0)
            return -right, -left
        return trunks.span(self.x_left, ("bl", "dump").index(net))

    @property
    def inner_box(self):
        return db.Box(self.trunk("dump")[0] - RING_CLEARANCE, self.y_bottom - RING_CLEARANCE,
                      self.trunk("bd")[1] + RING_CLEARANCE, self.y_top + RING_CLEARANCE)

    @property
    def dummies(self):
        return ROW.count("dummy")

    @property
    def group(self):
        """The four devices up to the ring; its two halves are the translated cores."""
        w = self.unit.width
        inner = self.inner_box
        return db.Box(self.x_left + w, inner.bottom, -self.x_left - w, inner.top)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        for column, role in enumerate(ROW):
            slot = canvas.moved(db.Trans(self.column_x(column), 0))
            self.unit.place(slot)
            if role == "dummy":
                side = -1 if column == 0 else 1
                ring_x = self.inner_box.left if side < 0 else self.inner_box.right
                self.unit.short(slot, side, ring_x - self.column_x(column) + side * 10)
        for name, column in SIDES.items():
            self.draw_side(canvas.moved(db.Trans(self.column_x(column), 0)), name)
        self.draw_tracks(canvas)
        rings.label(canvas, rings.draw(canvas, self.inner_box, self.p.ring))
        group = self.group
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_side(self, side, name):
        """Load and dump device of one side, from the load device's centre."""
        w = self.unit.width
        load, dump = side, side.moved(db.Trans(w, 0))

        # load collector straight up to its pin
        self.unit.wire_collector(load, (self.y_top - PIN, self.y_top), via=False)
        load.pin(2, f"c{name}", -STUB, self.y_top - PIN, STUB, self.y_top)

        self.unit.wire_collector(dump, self.tracks["dump"])
        self.unit.wire_base(load, self.tracks["bl"])
        self.unit.wire_base(dump, self.tracks["bd"])

        # both emitter plates onto one column between the devices
        plate = self.unit.emitter
        middle = w // 2
        load.box(kit.METAL2, plate.right - STUB, plate.bottom, middle + COLUMN, plate.top)
        dump.box(kit.METAL2, -middle - COLUMN, plate.bottom, plate.left + STUB, plate.top)
        load.box(kit.METAL2, middle - COLUMN, self.y_bottom, middle + COLUMN, plate.top)
        load.pin(2, f"e{name}", middle - COLUMN, self.y_bottom, middle + COLUMN, self.y_bottom + PIN)

    def draw_tracks(self, canvas):
        """Shared tracks span both cores whole and end on their trunks outside."""
        group = self.group
        for net, (low, high) in self.tracks.items():
            left, right = self.trunk(net)
            if net == "bd":
                canvas.box(kit.METAL3, group.left, low, right, high)
            else:
                canvas.box(kit.METAL3, left, low, group.right, high)
            canvas.via(2, 3, left, low, right, high)
            trunks.draw(canvas, (left, right), self.y_top + trunks.MARGIN, net)


def build(layout, p: Params, name="hbt_steering_quad"):
    p.check()
    top = layout.create_cell(name)
    Quad(layout, p).draw(top)
    return top
