# ------------------------------------------------------------------
# hvnmos_cg_pair.py  matched common-gate sg13_hv_nmos pair
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import ring as rings
from ..layout import trunks
from ..layout.draw import Canvas, turned_halves
from ..layout.hvnmos import PITCH_X, RAIL, Unit, draw_oxide, draw_rail, dummy_count, rail_box
from ..layout.patterns import pair_rows, squarest_rows

PORTS = ("da", "db", "sa", "sb", "ga", "gb", "vss", "vdd")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's Activ lower-left corner
# ------------------------------------------------------------------

TRACK = 600             # Metal3 tracks: gates and drains above the strap, sources over the channel
TRACK_GAP = 300
TRACK_OFFSET = 340
SOURCE_TRACK = 300
SOURCE_BAR = (-680, -300)  # 0.22 um off the wide rail (M1.e), as the sources no longer join it
SOURCE_STUB = (300, 1000)   # from the drain pad's right edge
RING_CLEARANCE = 600
LEAST_WIDTH = 2.4       # both source tracks fit under the gate track


@dataclasses.dataclass(frozen=True)
class Params:
    units: int = 2
    width: float = 10.0      # um per unit, two fingers
    length: float = 1.0
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.units_per_side("units", self.units)
        params.length("width", self.width, LEAST_WIDTH)
        params.length("length", self.length, 1.0)
        self.ring.check()
        return self

    def chosen_rows(self, slot=(PITCH_X, 11000)):
        """The squarest allowed array with at least four units a row; slot defaults to the 10 um unit's."""
        return squarest_rows(self.units, slot)


class CommonGatePair:
    def __init__(self, layout, p: Params):
        self.p = p
        self.unit = Unit(layout, p.width, p.length)
        strap = self.unit.strap
        above = strap.top + TRACK_OFFSET
        step = TRACK + TRACK_GAP
        self.tracks = {net: (above + k * step, above + k * step + TRACK) for k, net in enumerate(("ga", "gb", "da", "db"))}
        self.tracks |= {"sa": (SOURCE_TRACK, SOURCE_TRACK + TRACK), "sb": (SOURCE_TRACK + step, SOURCE_TRACK + step + TRACK)}
        self.pitch_y = self.tracks["db"][1] + 300 - RAIL[0]
        self.rows = pair_rows(p.units, p.chosen_rows((self.unit.pitch, self.pitch_y)))
        self.columns = len(self.rows[0]) + 2
        self.x_left = -self.columns * self.unit.pitch // 2
        self.y_top = len(self.rows) * self.pitch_y // 2
        pad = self.unit.drain_pad[1]
        self.source_stub = (pad + SOURCE_STUB[0], pad + SOURCE_STUB[1])

    # ------------------------------------------------------------------
    # Positions
    # ------------------------------------------------------------------

    def column_x(self, column):
        """x of the unit's Activ left edge."""
        pitch = self.unit.pitch
        return self.x_left + column * pitch + (pitch - self.unit.activ.width()) // 2

    def row_y(self, row):
        """y of the unit's Activ bottom edge, top row first."""
        return self.y_top - (row + 1) * self.pitch_y - RAIL[0]

    def trunk(self, kind, side):
        """x range of a trunk: side a on the left, side b on the right, drain nearest the array."""
        span = trunks.span(self.x_left, "dsg".index(kind))
        return span if side == "a" else (-span[1], -span[0])

    @property
    def inner_box(self):
        outer = self.trunk("g", "a")[0] - RING_CLEARANCE
        return db.Box(outer, -self.y_top - RING_CLEARANCE, -outer, self.y_top + RING_CLEARANCE)

    @property
    def dummies(self):
        return dummy_count(self.rows)

    @property
    def rails(self):
        """One ptap rail under every row; the turned half draws its own."""
        return [rail_box(self.inner_box)] * len(self.rows)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        # turned, side a's tracks land on side b's trunks, so B's wiring is A's turned
        turned_halves(canvas, self.rows, self.draw_row, self.row_y)
        for side in "ab":
            for kind in "dsg":
                trunks.draw(canvas, self.trunk(kind, side), self.y_top, kind + side)
        ring = self.inner_box
        draw_oxide(canvas, ring, self.y_top)
        rings.label(canvas, rings.draw(canvas, ring, self.p.ring))
        group = db.Box(self.column_x(1) - 200, -self.y_top, self.column_x(self.columns - 2) + self.unit.activ.width() + 200, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_row(self, canvas, pattern, y):
        row = canvas.moved(db.Trans(0, y))
        draw_rail(row, self.inner_box)
        self.unit.draw_row(row, pattern, self.column_x, lambda slot, role: self.draw_unit(slot, "a" if role == "A" else "b"))
        self.draw_tracks(row)

    def draw_unit(self, slot, side):
        unit = self.unit
        left, right = self.source_stub
        low, high = self.tracks["s" + side]
        unit.draw_sources(slot, SOURCE_BAR)
        slot.via(1, 2, left, SOURCE_BAR[0], right, SOURCE_BAR[1])
        slot.box(kit.METAL2, left, SOURCE_BAR[0], right, high)
        slot.via(2, 3, left, low, right, high)
        unit.wire_drain(slot, self.tracks["d" + side])
        unit.wire_gate(slot, self.tracks["g" + side])

    def draw_tracks(self, row):
        """Each net's Metal3 track from its own side's trunk across the row."""
        first = self.column_x(1)
        last = self.column_x(self.columns - 2) + self.unit.activ.width()
        for net, (low, high) in self.tracks.items():
            kind, side = net[0], net[1:]
            span = (self.trunk(kind, "a")[0], last) if side == "a" else (first, self.trunk(kind, "b")[1])
            row.box(kit.METAL3, span[0], low, span[1], high)
            left, right = self.trunk(kind, side)
            row.via(2, 3, left, low, right, high)


def build(layout, p: Params, name="hvnmos_cg_pair"):
    p.check()
    top = layout.create_cell(name)
    CommonGatePair(layout, p).draw(top)
    return top
