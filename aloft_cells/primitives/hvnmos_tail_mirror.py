# ------------------------------------------------------------------
# hvnmos_tail_mirror.py   1:N sg13_hv_nmos tail mirror, common centroid
# ------------------------------------------------------------------

import dataclasses
from typing import Optional

import klayout.db as db

from .. import kit, params
from ..layout import patterns, pcells
from ..layout import ring as rings
from ..layout import trunks
from ..layout.draw import Canvas, nm

PORTS = ("ref", "out", "vss", "vdd")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's Activ lower-left corner
# ------------------------------------------------------------------

PITCH_X = 4000
STRAP = 380             # gate poly strap over both fingers
GATE_GAP = 180          # poly end cap the PCell draws
DRAIN_PAD = (1385, 1675)
GATE_STUB = (400, 900)
TRACK = 600
TRACK_GAP = 300
TRACK_OFFSET = 340
SOURCE_STRAP = (-700, -300)
RAIL = (-1500, -900)    # ptap rail under every row: source return and substrate tie
RAIL_INSET = 1000       # rails stop short of the ring, so the ring stays one closed loop
RING_CLEARANCE = 600
OXIDE_MARGIN = 600


@dataclasses.dataclass(frozen=True)
class Params:
    ratio: int = 30
    width: float = 10.0      # um per unit, two fingers
    length: float = 1.0
    rows: Optional[int] = None
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.even("ratio", self.ratio)
        check_unit(self)
        self.grid()
        return self

    def grid(self):
        return grid(self.ratio + 1, self.width, 2, self.rows)


def check_unit(p):
    """Checks shared by every array of these units: width, length and odd rows."""
    params.length("width", p.width, 0.6)
    params.length("length", p.length, 1.0)
    if p.rows is not None:
        rows = params.count("rows", p.rows)
        if rows % 2 == 0:
            raise params.ParameterError("rows", f"{rows} is even; the reference sits in the middle row")


def grid(units, width, tracks, chosen=None):
    """(rows, columns): odd, room for every unit, closest to square."""
    height_per_width = (nm(width) / 2 + 5000 + (tracks - 2) * (TRACK + TRACK_GAP)) / PITCH_X
    choices = []
    for rows in ([chosen] if chosen else range(1, 2 * units, 2)):
        columns = -(-units // rows)
        columns += 1 - columns % 2
        if rows * columns >= units:
            aspect = max(columns, rows * height_per_width) / min(columns, rows * height_per_width)
            choices.append((aspect, rows * columns, rows, columns))
    return min(choices)[2:]


def arrangement(ratio, rows, columns):
    """Rows of 'R', 'O' and 'D': the reference at the centre, outputs in pairs turned about it."""
    return patterns.about_centre([("O", ratio)], rows, columns)


class Unit:
    """nmosHV with two fingers; coordinates from its Activ corner."""

    def __init__(self, layout, width, length):
        self.cell = pcells.device(layout, "nmosHV", w=f"{width:.3f}u", l=f"{length:.3f}u", ng=2)
        activ = [box for box in pcells.shapes_on(self.cell, kit.ACTIV) if box.height() > 400]
        fingers = sorted(pcells.shapes_on(self.cell, kit.GATPOLY), key=lambda box: box.left)
        if len(activ) != 1 or len(fingers) < 2:
            raise kit.KitError("nmosHV is not drawn as expected")
        self.activ = activ[0]
        self.fingers = fingers[0], fingers[-1]
        self.height = self.activ.height()
        sources = sorted(pcells.shapes_on(self.cell, kit.METAL1), key=lambda box: box.left)
        self.sources = sources[0], sources[-1]
        self.drain = sources[len(sources) // 2]

    @property
    def strap(self):
        top = self.fingers[0].top
        return db.Box(self.fingers[0].left, top, self.fingers[1].right, top + STRAP)


class MirrorArray:
    """Units in rows of 'R', output letters and 'D', one Metal3 track per net in every row.

    outputs maps each letter to its drain net; 'ref' carries the reference
    drain and every gate.
    """

    def __init__(self, layout, p, rows, outputs):
        self.p = p
        self.unit = Unit(layout, p.width, p.length)
        self.rows = rows
        self.outputs = dict(outputs)
        self.nets = ["ref", *self.outputs.values()]
        self.columns = len(rows[0]) + 2
        strap = self.unit.strap
        self.c_tracks = {}
        low = strap.top + TRACK_OFFSET
        for net in self.nets:
            self.c_tracks[net] = (low, low + TRACK)
            low += TRACK + TRACK_GAP
        self.pitch_y = self.c_tracks[self.nets[-1]][1] + 300 - RAIL[0]
        self.x_left = -self.columns * PITCH_X // 2
        self.y_top = len(self.rows) * self.pitch_y // 2

    def column_x(self, column):
        """x of the unit's Activ left edge."""
        return self.x_left + column * PITCH_X + (PITCH_X - self.unit.activ.width()) // 2

    def row_y(self, row):
        """y of the unit's Activ bottom edge, top row first."""
        return self.y_top - (row + 1) * self.pitch_y - RAIL[0]

    def trunk(self, net):
        return trunks.span(self.x_left, self.nets.index(net))

    @property
    def inner_box(self):
        """The right side mirrors a two-trunk left side, so more trunks do not widen the empty right margin."""
        left = self.trunk(self.nets[-1])[0] - RING_CLEARANCE
        right = RING_CLEARANCE - trunks.span(self.x_left, 1)[0]
        return db.Box(left, -self.y_top - RING_CLEARANCE, right, self.y_top + RING_CLEARANCE)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        layout = top.layout()
        ring = self.inner_box
        for r, pattern in enumerate(self.rows):
            row = canvas.moved(db.Trans(0, self.row_y(r)))
            rail = db.Box(ring.left + RAIL_INSET, RAIL[0], ring.right - RAIL_INSET, RAIL[1])
            row.place(pcells.ptap(layout, rail.width(), rail.height()), db.Trans(rail.left, rail.bottom))
            row.box(kit.METAL1, ring.left - 10, rail.bottom, ring.right + 10, rail.top)
            for column, role in enumerate("D" + pattern + "D"):
                slot = row.moved(db.Trans(self.column_x(column), 0))
                slot.place(self.unit.cell, db.Trans())
                self.draw_common(slot)
                if role == "D":
                    self.draw_dummy(slot)
                else:
                    self.draw_unit(slot, "ref" if role == "R" else self.outputs[role])
            end = self.column_x(self.columns - 2) + self.unit.activ.width()
            for net, (low, high) in self.c_tracks.items():
                left, right = self.trunk(net)
                row.box(kit.METAL3, left, low, end, high)
                row.via(2, 3, left, low, right, high)
        for net in self.nets:
            trunks.draw(canvas, self.trunk(net), self.y_top, net)
        oxide = db.Box(ring.left + RAIL_INSET - OXIDE_MARGIN, -self.y_top - OXIDE_MARGIN // 2,
                       ring.right - RAIL_INSET + OXIDE_MARGIN, self.y_top + OXIDE_MARGIN // 2)
        canvas.box(kit.THICK_OXIDE, oxide.left, oxide.bottom, oxide.right, oxide.top)
        rings.label(canvas, rings.draw(canvas, ring, self.p.ring))
        group = db.Box(self.column_x(1) - 200, -self.y_top, self.column_x(self.columns - 2) + self.unit.activ.width() + 200, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_common(self, slot):
        """Gate strap with contacts, and both sources strapped down to the rail."""
        unit, strap = self.unit, self.unit.strap
        slot.box(kit.GATPOLY, strap.left, strap.bottom - 10, strap.right, strap.top)
        slot.box(kit.METAL1, strap.left, strap.bottom, strap.right, strap.top)
        cut = nm(kit.RULES["Cnt.a"])
        middle = (strap.bottom + strap.top) // 2 - cut // 2
        for x in range(strap.left + 110, strap.right - 110 - cut + 1, 340):
            slot.box(kit.CONT, x, middle, x + cut, middle + cut)
        for source in unit.sources:
            slot.box(kit.METAL1, source.left, SOURCE_STRAP[0], source.right, source.bottom)
        slot.box(kit.METAL1, unit.sources[0].left, RAIL[1] - 10, unit.sources[1].right, SOURCE_STRAP[1])

    def draw_unit(self, slot, drain_net):
        strap = self.unit.strap
        top = self.unit.height
        low, high = self.c_tracks[drain_net]
        slot.via(1, 2, DRAIN_PAD[0], top - 600, DRAIN_PAD[1], top - 100)
        slot.box(kit.METAL2, DRAIN_PAD[0], top - 600, DRAIN_PAD[1], high)
        slot.via(2, 3, DRAIN_PAD[0] - 100, low, DRAIN_PAD[1] + 100, high)
        low, high = self.c_tracks["ref"]
        slot.via(1, 2, GATE_STUB[0], strap.bottom, GATE_STUB[1], strap.top)
        slot.box(kit.METAL2, GATE_STUB[0], strap.bottom, GATE_STUB[1], high)
        slot.via(2, 3, GATE_STUB[0], low, GATE_STUB[1], high)

    def draw_dummy(self, slot):
        """Gate and drain on the source strap."""
        strap, drain = self.unit.strap, self.unit.drain
        slot.box(kit.METAL1, drain.left, SOURCE_STRAP[0], drain.right, drain.top)
        slot.via(1, 2, GATE_STUB[0], strap.bottom, GATE_STUB[1], strap.top)
        slot.box(kit.METAL2, GATE_STUB[0], SOURCE_STRAP[0], GATE_STUB[1], strap.top)
        slot.via(1, 2, GATE_STUB[0], RAIL[0], GATE_STUB[1], SOURCE_STRAP[1], endcap="y")


def build(layout, p: Params, name="hvnmos_tail_mirror"):
    p.check()
    top = layout.create_cell(name)
    rows, columns = p.grid()
    MirrorArray(layout, p, arrangement(p.ratio, rows, columns), {"O": "out"}).draw(top)
    return top
