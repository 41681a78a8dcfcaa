# ------------------------------------------------------------------
# hvnmos_tail_mirror.py   1:N sg13_hv_nmos tail mirror, common centroid
# ------------------------------------------------------------------

import dataclasses
from typing import Optional

import klayout.db as db

from .. import kit, params
from ..layout import patterns
from ..layout import ring as rings
from ..layout import trunks
from ..layout.hvnmos import PITCH_X, RAIL, Unit, draw_oxide, draw_rail, dummy_count, rail_box
from ..layout.draw import Canvas, nm

PORTS = ("ref", "out", "vss", "vdd")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's Activ lower-left corner
# ------------------------------------------------------------------

TRACK = 600
TRACK_GAP = 300
TRACK_OFFSET = 340
RING_CLEARANCE = 600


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
        self.x_left = -self.columns * self.unit.pitch // 2
        self.y_top = len(self.rows) * self.pitch_y // 2

    def column_x(self, column):
        """x of the unit's Activ left edge."""
        pitch = self.unit.pitch
        return self.x_left + column * pitch + (pitch - self.unit.activ.width()) // 2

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

    @property
    def dummies(self):
        return dummy_count(self.rows)

    @property
    def rails(self):
        return [rail_box(self.inner_box)] * len(self.rows)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        ring = self.inner_box
        for r, pattern in enumerate(self.rows):
            row = canvas.moved(db.Trans(0, self.row_y(r)))
            draw_rail(row, ring)
            self.unit.draw_row(row, pattern, self.column_x,
                               lambda slot, role: self.draw_unit(slot, "ref" if role == "R" else self.outputs[role]))
            end = self.column_x(self.columns - 2) + self.unit.activ.width()
            for net, (low, high) in self.c_tracks.items():
                left, right = self.trunk(net)
                row.box(kit.METAL3, left, low, end, high)
                row.via(2, 3, left, low, right, high)
        for net in self.nets:
            trunks.draw(canvas, self.trunk(net), self.y_top, net)
        draw_oxide(canvas, ring, self.y_top)
        rings.label(canvas, rings.draw(canvas, ring, self.p.ring))
        group = db.Box(self.column_x(1) - 200, -self.y_top, self.column_x(self.columns - 2) + self.unit.activ.width() + 200, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_unit(self, slot, drain_net):
        self.unit.draw_sources(slot)
        self.unit.tie_sources(slot)
        self.unit.wire_drain(slot, self.c_tracks[drain_net])
        self.unit.wire_gate(slot, self.c_tracks["ref"])


def build(layout, p: Params, name="hvnmos_tail_mirror"):
    p.check()
    top = layout.create_cell(name)
    rows, columns = p.grid()
    MirrorArray(layout, p, arrangement(p.ratio, rows, columns), {"O": "out"}).draw(top)
    return top
