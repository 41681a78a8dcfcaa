# ------------------------------------------------------------------
# hbt_pair_abba.py   common-centroid npn13G2 pair
# ------------------------------------------------------------------

import dataclasses
from typing import Optional

import klayout.db as db

from .. import kit, params
from ..layout.npn import STUB, Unit
from ..layout import ring as rings
from ..layout import trunks
from ..layout.draw import Canvas, turned_halves
from ..layout.patterns import pair_rows, squarest_rows

PORTS = ("c1", "c2", "b1", "b2", "e1", "e2", "vss", "vdd")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's slot centre
# ------------------------------------------------------------------

TRACK = 600         # collector and base tracks, Metal3
TRACK_GAP = 300
TRACK_OFFSET = 400  # first track from its strip
E_TRACK = 500       # emitter tracks, Metal4
RING_CLEARANCE = 500


@dataclasses.dataclass(frozen=True)
class Params:
    units: int = 8
    nx: int = 2
    rows: Optional[int] = None
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.units_per_side("units", self.units)
        params.emitters("nx", self.nx)
        self.ring.check()
        pair_rows(self.units, self.chosen_rows())
        return self

    def chosen_rows(self, slot=(8550, 7110)):
        """The rows given, or the squarest allowed array with at least four units a row."""
        if self.rows is not None:
            return params.count("rows", self.rows)
        return squarest_rows(self.units, slot)


class Pair:
    def __init__(self, layout, p: Params):
        self.layout = layout
        self.p = p
        self.unit = Unit.make(layout, p.nx)
        self.rows = pair_rows(p.units, p.chosen_rows((self.unit.width, self.unit.height)))
        self.length = len(self.rows[0])
        w, h = self.unit.width, self.unit.height
        self.x_left = -(self.length + 2) * w // 2
        self.x_right = -self.x_left
        self.y_top = len(self.rows) * h // 2
        collector, base = self.unit.collector, self.unit.base
        near_c = collector.top + TRACK_OFFSET
        near_b = base.bottom - TRACK_OFFSET
        self.c_tracks = {1: (near_c, near_c + TRACK), 2: (near_c + TRACK + TRACK_GAP, near_c + 2 * TRACK + TRACK_GAP)}
        self.b_tracks = {1: (near_b - TRACK, near_b), 2: (near_b - 2 * TRACK - TRACK_GAP, near_b - TRACK - TRACK_GAP)}
        plate = self.unit.emitter
        self.e_tracks = {1: (plate.top - 25 - E_TRACK, plate.top - 25), 2: (plate.bottom + 50, plate.bottom + 50 + E_TRACK)}
        if self.c_tracks[2][1] > h // 2 - 150 or self.b_tracks[2][0] < -h // 2 + 150:
            raise kit.KitError("the npn13G2 slot has no room for two tracks above and below")

    # ------------------------------------------------------------------
    # Positions
    # ------------------------------------------------------------------

    def column_x(self, column):
        return self.x_left + column * self.unit.width + self.unit.width // 2

    def row_y(self, row):
        return self.y_top - row * self.unit.height - self.unit.height // 2

    def trunk(self, net, kind):
        """x range of a trunk: net 1 on the left, net 2 on the right, emitter nearest the array."""
        span = trunks.span(self.x_left, "ecb".index(kind))
        return span if net == 1 else (-span[1], -span[0])

    @property
    def inner_box(self):
        outer = self.trunk(1, "b")[0] - RING_CLEARANCE
        return db.Box(outer, -self.y_top - RING_CLEARANCE, -outer, self.y_top + RING_CLEARANCE)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        # turned, each local net 1 lands on the right-hand trunks of net 2
        turned_halves(canvas, self.rows, self.draw_row, self.row_y)
        self.draw_trunks(canvas)
        rings.label(canvas, rings.draw(canvas, self.inner_box, self.p.ring))
        group = db.Box(self.x_left + self.unit.width, -self.y_top, self.x_right - self.unit.width, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_row(self, canvas, pattern, y):
        columns = len(pattern) + 2
        for column in range(columns):
            x = self.column_x(column)
            slot = canvas.moved(db.Trans(x, y))
            self.unit.place(slot)
            if column in (0, columns - 1):
                self.draw_dummy(slot, -1 if column == 0 else 1, x)
            else:
                self.draw_unit(slot, 1 if pattern[column - 1] == "A" else 2)
        for net in (1, 2):
            self.draw_tracks(canvas.moved(db.Trans(0, y)), net)

    def draw_unit(self, slot, net):
        self.unit.wire(slot, self.c_tracks[net], self.b_tracks[net])
        low, high = self.e_tracks[net]
        slot.via(2, 4, -STUB, low, STUB, high)

    def draw_dummy(self, slot, side, x):
        ring_x = self.inner_box.left if side < 0 else self.inner_box.right
        self.unit.short(slot, side, ring_x - x + side * 10)

    def draw_tracks(self, row, net):
        """Collector, base and emitter tracks of one net along a row, joined to the net's trunks."""
        far = self.x_right - self.unit.width if net == 1 else self.x_left + self.unit.width
        for kind, tracks, metal in (("c", self.c_tracks, 3), ("b", self.b_tracks, 3), ("e", self.e_tracks, 4)):
            low, high = tracks[net]
            trunk = self.trunk(net, kind)
            start = trunk[0] if net == 1 else trunk[1]
            row.box(kit.METALS[metal], start, low, far, high)
            row.via(2, metal, trunk[0], low, trunk[1], high)

    def draw_trunks(self, canvas):
        for net in (1, 2):
            for kind in ("e", "c", "b"):
                trunks.draw(canvas, self.trunk(net, kind), self.y_top, f"{kind}{net}")


def build(layout, p: Params, name="hbt_pair_abba"):
    p.check()
    top = layout.create_cell(name)
    Pair(layout, p).draw(top)
    return top
