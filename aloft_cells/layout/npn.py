# ------------------------------------------------------------------
# npn.py        npn13G2 unit: pins and the shorted dummy
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit
from . import pcells
from .draw import snap

STUB = 300          # half width of collector, base and emitter stubs
BAR = 300           # dummy Metal1 bar that shorts C, B and E
BAR_GAP = 180


@dataclasses.dataclass
class Unit:
    """The npn13G2 PCell and its pins, relative to its bounding-box centre."""

    cell: db.Cell
    width: int
    height: int
    centre: db.Point
    collector: db.Box
    base: db.Box
    emitter: db.Box

    @classmethod
    def read(cls, cell):
        box = cell.bbox()
        centre = box.center()
        shift = db.Trans(-centre.x, -centre.y)
        metal1 = sorted((item.transformed(shift) for item in pcells.shapes_on(cell, kit.METAL1)), key=lambda b: b.center().y)
        plates = [item.transformed(shift) for item in pcells.shapes_on(cell, kit.METAL2)]
        if len(metal1) < 3 or len(plates) != 1:
            raise kit.KitError("npn13G2 is not drawn as expected: no collector, base or emitter plate found")
        return cls(cell, box.width(), box.height(), centre, metal1[-1], metal1[0], plates[0])

    @classmethod
    def make(cls, layout, nx):
        return cls.read(pcells.npn(layout, nx))

    def place(self, slot):
        """Put the unit with its bounding-box centre on the slot's origin."""
        slot.place(self.cell, db.Trans(-self.centre.x, -self.centre.y))

    def wire(self, slot, collector_track, base_track, collector_x=0, base_x=0):
        """Collector up and base down, each through a Metal2 stub to its Metal3 track (y ranges), the stubs at x."""
        self.wire_collector(slot, collector_track, x=collector_x)
        self.wire_base(slot, base_track, x=base_x)

    def wire_collector(self, slot, track, via=True, x=0):
        c = self.collector
        low, high = track
        slot.via(1, 2, x - STUB, c.bottom, x + STUB, c.top)
        slot.box(kit.METAL2, x - STUB, c.bottom, x + STUB, high)
        if via:
            slot.via(2, 3, x - STUB, low, x + STUB, high)

    def wire_base(self, slot, track, x=0):
        b = self.base
        low, high = track
        slot.via(1, 2, x - STUB, b.bottom, x + STUB, b.top)
        slot.box(kit.METAL2, x - STUB, low, x + STUB, b.top)
        slot.via(2, 3, x - STUB, low, x + STUB, high)

    def short(self, slot, side, strap_to=None):
        """Collector, base and emitter on a Metal1 bar at one side, strapped out to x = strap_to if given."""
        c, b, e = self.collector, self.base, self.emitter
        inner = max(c.right, b.right, e.right) + BAR_GAP
        outer = inner + BAR
        middle = snap((e.bottom + e.top) / 2)
        slot.box(kit.METAL1, side * inner, b.bottom, side * outer, c.top)
        slot.box(kit.METAL1, side * (c.right - STUB), c.bottom, side * outer, c.top)
        slot.box(kit.METAL1, side * (b.right - STUB), b.bottom, side * outer, b.top)
        slot.box(kit.METAL2, side * (e.right - STUB), middle - 250, side * outer, middle + 250)
        slot.via(1, 2, side * inner, middle - 250, side * outer, middle + 250, endcap="y")
        if strap_to is not None:
            slot.box(kit.METAL1, side * inner, middle - 400, strap_to, middle + 400)
