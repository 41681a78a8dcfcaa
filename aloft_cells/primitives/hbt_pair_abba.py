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
from ..layout.draw import Canvas
from ..layout.patterns import pair_rows, squarest_rows

PORTS = ("c1", "c2", "b1", "b2", "e1", "e2", "vss", "vdd")

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's slot centre
# ------------------------------------------------------------------

# Rows alternate up and down, so two rows face each other across every
# channel and share its collector or base tracks.  In a channel the two
# sides' tracks sit at its opposite edges, as far apart as the pins allow.
TRACK = 600         # collector and base tracks, Metal3
TRACK_OFFSET = 400  # track from the pin that faces its channel
LEAST_GAP = 1500    # between the two sides' tracks in a channel
E_TRACK = 500       # emitter tracks, Metal4, over the units
RING_CLEARANCE = 500
EDGE_CLEARANCE = 2500   # edge channel's far track to the ring, which would load one side alone
KINDS = ("c", "b")


@dataclasses.dataclass(frozen=True)
class Params:
    units: int = 8
    nx: int = 2
    rows: Optional[int] = None
    outer: str = "b"            # channel kind at the top and bottom edges
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.units_per_side("units", self.units)
        params.emitters("nx", self.nx)
        if self.outer not in KINDS:
            raise params.ParameterError("outer", f"'{self.outer}' is no channel kind; 'c' (collector) or 'b' (base)")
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
        self.rows = pair_rows(p.units, p.chosen_rows((self.unit.width, self.unit.height)), repeat=True)
        self.length = len(self.rows[0])
        w, h = self.unit.width, self.unit.height
        self.x_left = -(self.length + 2) * w // 2
        self.x_right = -self.x_left
        self.y_top = len(self.rows) * h // 2
        pins = {"c": self.unit.collector.top, "b": -self.unit.base.bottom}
        self.half = {kind: h // 2 - pins[kind] - TRACK_OFFSET for kind in KINDS}
        for kind in KINDS:
            if 2 * self.half[kind] - 2 * TRACK < LEAST_GAP:
                raise kit.KitError(f"the npn13G2 slot leaves no {LEAST_GAP} nm between the two {kind} tracks")
        # facing units of the two sides may share a column, so the unit above
        # a channel puts its stub right of centre and the unit below left
        self.stub_x = min(self.unit.collector.right, self.unit.base.right) - STUB
        plate = self.unit.emitter
        self.e_tracks = {1: (plate.top - 25 - E_TRACK, plate.top - 25), 2: (plate.bottom + 50, plate.bottom + 50 + E_TRACK)}
        if len(self.rows) == 1:
            self.kinds = ["c", "b"]
        else:
            other = KINDS[1 - KINDS.index(p.outer)]
            self.kinds = [p.outer if k % 2 == 0 else other for k in range(len(self.rows) // 2 + 1)]
        self.y_edge = self.y_top + max(self.half[self.kinds[0]], self.half[self.kinds[-1]])

    # ------------------------------------------------------------------
    # Positions
    # ------------------------------------------------------------------

    def column_x(self, column):
        return self.x_left + column * self.unit.width + self.unit.width // 2

    def row_y(self, row):
        return self.y_top - row * self.unit.height - self.unit.height // 2

    def channel_y(self, channel):
        return self.y_top - channel * self.unit.height

    def flipped(self, row):
        """True where the row's collectors face down."""
        return self.kinds[row] == "b"

    def track(self, channel, net):
        """y range of a net's track in a channel: net 1 at the upper edge, net 2 at the lower."""
        centre = self.channel_y(channel)
        half = self.half[self.kinds[channel]]
        return (centre + half - TRACK, centre + half) if net == 1 else (centre - half, centre - half + TRACK)

    def trunk(self, net, kind):
        """x range of a trunk: net 1 on the left, net 2 on the right, collector nearest the array.

        The emitter trunk sits between the collector and base trunks, so the
        two ends of a side's Miller capacitance never run side by side.
        """
        span = trunks.span(self.x_left, "ceb".index(kind))
        return span if net == 1 else (-span[1], -span[0])

    @property
    def inner_box(self):
        outer = self.trunk(1, "b")[0] - RING_CLEARANCE
        return db.Box(outer, -self.y_edge - EDGE_CLEARANCE, -outer, self.y_edge + EDGE_CLEARANCE)

    @property
    def dummies(self):
        """One shorted unit at each end of every row."""
        return 2 * len(self.rows)

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def draw(self, top):
        canvas = Canvas(top)
        # turned, each local net 1 lands on the right-hand trunks of net 2
        self.draw_half(canvas)
        if len(self.rows) > 1:
            self.draw_half(canvas.moved(db.Trans(db.Trans.R180)))
        self.draw_trunks(canvas)
        rings.label(canvas, rings.draw(canvas, self.inner_box, self.p.ring))
        group = db.Box(self.x_left + self.unit.width, -self.y_top, self.x_right - self.unit.width, self.y_top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)

    def draw_half(self, canvas):
        """The top half of the rows and the channels above and below them (the whole array for one row)."""
        rows = self.rows if len(self.rows) == 1 else self.rows[: len(self.rows) // 2]
        for row, pattern in enumerate(rows):
            self.draw_row(canvas, row, pattern)
        for channel, kind in enumerate(self.kinds):
            for net in (1, 2):
                self.draw_track(canvas, kind, net, self.track(channel, net), 3)

    def draw_row(self, canvas, row, pattern):
        y = self.row_y(row)
        flip = self.flipped(row)
        mirror = db.Trans(db.Trans.M0) if flip else db.Trans()
        facing = {"c": row + 1 if flip else row, "b": row if flip else row + 1}
        local = {}
        for kind in KINDS:
            for net in (1, 2):
                low, high = (value - y for value in self.track(facing[kind], net))
                local[kind, net] = (-high, -low) if flip else (low, high)
        columns = len(pattern) + 2
        for column in range(columns):
            x = self.column_x(column)
            slot = canvas.moved(db.Trans(x, y) * mirror)
            self.unit.place(slot)
            if column in (0, columns - 1):
                self.draw_dummy(slot, -1 if column == 0 else 1, x)
            else:
                net = 1 if pattern[column - 1] == "A" else 2
                shift = self.stub_x if flip else -self.stub_x
                self.unit.wire(slot, local["c", net], local["b", net], shift, -shift)
                low, high = self.e_tracks[net]
                slot.via(2, 4, -STUB, low, STUB, high)
        row_canvas = canvas.moved(db.Trans(0, y) * mirror)
        for net in (1, 2):
            self.draw_track(row_canvas, "e", net, self.e_tracks[net], 4)

    def draw_dummy(self, slot, side, x):
        ring_x = self.inner_box.left if side < 0 else self.inner_box.right
        self.unit.short(slot, side, ring_x - x + side * 10)

    def draw_track(self, canvas, kind, net, y_range, metal):
        """One net's track along the array, joined to its trunk."""
        low, high = y_range
        far = self.x_right - self.unit.width if net == 1 else self.x_left + self.unit.width
        trunk = self.trunk(net, kind)
        start = trunk[0] if net == 1 else trunk[1]
        canvas.box(kit.METALS[metal], start, low, far, high)
        canvas.via(2, metal, trunk[0], low, trunk[1], high)

    def draw_trunks(self, canvas):
        for net in (1, 2):
            for kind in ("e", "c", "b"):
                trunks.draw(canvas, self.trunk(net, kind), self.y_edge + trunks.MARGIN, f"{kind}{net}")


def build(layout, p: Params, name="hbt_pair_abba"):
    p.check()
    top = layout.create_cell(name)
    Pair(layout, p).draw(top)
    return top
