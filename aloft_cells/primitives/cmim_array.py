# ------------------------------------------------------------------
# cmim_array.py   common-centroid cap_cmim array with a dummy ring
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import pcells
from ..layout import ring as rings
from ..layout.draw import Canvas, nm
from ..layout.patterns import pair_rows

PORTS = ("t1", "t2", "bot", "vss", "vdd")

# ------------------------------------------------------------------
# Plan in nm; TopMetal1 needs 1.64 um of width and space, TopMetal2 2 um
# ------------------------------------------------------------------

MIM_GAP = 2000          # between unit capacitors, so the TopMetal1 plates keep 2.18 um
TRACK = 2000            # TopMetal2 track of each group over a row
TRACK_SPLIT = 1000      # tracks sit this far either side of the unit's middle
TOPVIA2 = 900
TOPVIA1 = 420
TRUNK = 2000
TRUNK_MARGIN = 1500
STRAP = 2000            # dummy top plate out to a TopVia1 on the bottom plane
STRAP_REACH = 2400
PLANE_MARGIN = 600
RING_CLEARANCE = 1000


@dataclasses.dataclass(frozen=True)
class Params:
    unit: float = 9.0       # um, square unit capacitor
    rows: int = 4
    columns: int = 4
    groups: int = 2
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.length("unit", self.unit, 4.0)
        if self.unit > 75:
            raise params.ParameterError("unit", f"{self.unit} um is above the 75 um square the kit allows per MIM")
        params.even("rows", self.rows)
        params.even("columns", self.columns)
        if params.count("groups", self.groups) != 2:
            raise params.ParameterError("groups", f"{self.groups} groups; the array is drawn for two")
        pair_rows(self.rows * self.columns // 2, self.rows)
        return self


class Array:
    def __init__(self, layout, p: Params):
        self.p = p
        self.size = nm(p.unit)
        self.cell = pcells.device(layout, "cmim", w=f"{p.unit:.3f}u", l=f"{p.unit:.3f}u")
        self.pitch = self.size + MIM_GAP
        self.rows = pair_rows(p.rows * p.columns // 2, p.rows)
        self.across = p.columns + 2
        self.down = p.rows + 2
        self.x_left = -self.across * self.pitch // 2
        self.y_top = self.down * self.pitch // 2
        middle = self.size // 2
        self.tracks = {1: (middle + TRACK_SPLIT, middle + TRACK_SPLIT + TRACK),
                       2: (middle - TRACK_SPLIT - TRACK, middle - TRACK_SPLIT)}

    def slot(self, column, row):
        """Lower-left corner of the MIM of a slot, columns and rows counted with the dummy ring."""
        return (self.x_left + column * self.pitch + MIM_GAP // 2, self.y_top - (row + 1) * self.pitch + MIM_GAP // 2)

    def trunk(self, net):
        inner = self.x_left - STRAP_REACH - TRUNK_MARGIN
        span = (inner - TRUNK, inner)
        return span if net == 1 else (-span[1], -span[0])

    @property
    def plane(self):
        reach = STRAP_REACH + PLANE_MARGIN
        return db.Box(self.x_left - reach, -self.y_top - reach, -self.x_left + reach, self.y_top + reach)

    @property
    def inner_box(self):
        left = self.trunk(1)[0] - RING_CLEARANCE
        return db.Box(left, self.plane.bottom - RING_CLEARANCE, -left, self.plane.top + RING_CLEARANCE)

    @property
    def dummies(self):
        """The ring of units around the two groups."""
        return self.across * self.down - self.p.rows * self.p.columns

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        plane = self.plane
        canvas.box(kit.METAL5, plane.left, plane.bottom, plane.right, plane.top)
        canvas.label(5, "bot", plane.left + 300, plane.bottom + 300)
        for row in range(self.down):
            for column in range(self.across):
                x, y = self.slot(column, row)
                canvas.place(self.cell, db.Trans(x, y))
                if row in (0, self.down - 1) or column in (0, self.across - 1):
                    self.draw_dummy(canvas, column, row)

        # the bottom half is the top half turned about the centre, as in the HBT pair
        half = len(self.rows) // 2
        for r, pattern in enumerate(self.rows[:half]):
            self.draw_row(canvas, pattern, r + 1)
            self.draw_row(canvas.moved(db.Trans(db.Trans.R180)), pattern, r + 1)
        for net in (1, 2):
            x1, x2 = self.trunk(net)
            low, high = -self.y_top + self.pitch, self.y_top - self.pitch
            canvas.box(kit.TOPMETAL2, x1, low, x2, high)
            canvas.box((kit.TOPMETAL2[0], kit.PIN), x1, -1000, x2, 1000)
            canvas.label(7, f"t{net}", (x1 + x2) // 2, 0)
        rings.label(canvas, rings.draw(canvas, self.inner_box, self.p.ring))
        group = db.Box(self.x_left + self.pitch, -self.y_top + self.pitch, -self.x_left - self.pitch, self.y_top - self.pitch)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_row(self, canvas, pattern, row):
        y = self.slot(0, row)[1]
        for column, letter in enumerate(pattern):
            x = self.slot(column + 1, row)[0]
            low, high = self.tracks[1 if letter == "A" else 2]
            centre, middle = x + self.size // 2, y + (low + high) // 2
            canvas.box(kit.TOPVIA2, centre - TOPVIA2 // 2, middle - TOPVIA2 // 2, centre + TOPVIA2 // 2, middle + TOPVIA2 // 2)
        far = self.slot(self.across - 2, row)[0] + self.size
        for net in (1, 2):
            low, high = self.tracks[net]
            x1, x2 = self.trunk(net)
            start, end = (x1, far) if net == 1 else (self.slot(1, row)[0], x2)
            canvas.box(kit.TOPMETAL2, start, y + low, end, y + high)

    def draw_dummy(self, canvas, column, row):
        """Top plate strapped outwards onto the bottom plane, so the dummy holds no charge."""
        x, y = self.slot(column, row)
        size, middle = self.size, self.size // 2
        if column in (0, self.across - 1):
            side = -1 if column == 0 else 1
            edge = x if side < 0 else x + size
            strap = db.Box(edge - side * 500, y + middle - STRAP // 2, edge + side * STRAP_REACH, y + middle + STRAP // 2)
            via = db.Point(edge + side * (STRAP_REACH - 700), y + middle)
        else:
            side = -1 if row == self.down - 1 else 1
            edge = y if side < 0 else y + size
            strap = db.Box(x + middle - STRAP // 2, edge - side * 500, x + middle + STRAP // 2, edge + side * STRAP_REACH)
            via = db.Point(x + middle, edge + side * (STRAP_REACH - 700))
        canvas.box(kit.TOPMETAL1, strap.left, strap.bottom, strap.right, strap.top)
        half = TOPVIA1 // 2
        canvas.box(kit.TOPVIA1, via.x - half, via.y - half, via.x + half, via.y + half)


def build(layout, p: Params, name="cmim_array"):
    p.check()
    top = layout.create_cell(name)
    Array(layout, p).draw(top)
    return top
