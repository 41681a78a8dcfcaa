# ------------------------------------------------------------------
# hvnmos.py     sg13_hv_nmos unit, ptap rails and thick oxide
# ------------------------------------------------------------------

import klayout.db as db

from .. import kit
from . import pcells
from .draw import nm, snap

# ------------------------------------------------------------------
# Wiring plan in nm, relative to the unit's Activ lower-left corner
# ------------------------------------------------------------------

PITCH_X = 4000          # least column pitch; longer gates widen it
UNIT_GAP = 940          # Activ to Activ between columns
STRAP = 380             # gate poly strap over both fingers
PAD = 290               # drain pad width, centred on the drain
GATE_STUB = 500
SOURCE_STRAP = (-700, -300)
RAIL = (-1500, -900)    # ptap rail under every row: substrate tie and, in mirrors, source return
RAIL_INSET = 1000       # rails stop short of the ring, so the ring stays one closed loop
OXIDE_MARGIN = 600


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
        middle = snap(self.drain.center().x)
        self.drain_pad = (middle - PAD // 2, middle + PAD // 2)
        self.gate_stub = (self.fingers[0].left + 60, self.fingers[0].left + 60 + GATE_STUB)
        self.pitch = max(PITCH_X, self.activ.width() + UNIT_GAP)

    @property
    def strap(self):
        top = self.fingers[0].top
        return db.Box(self.fingers[0].left, top, self.fingers[1].right, top + STRAP)

    def draw_strap(self, slot):
        """Gate strap over both fingers with its contacts."""
        strap = self.strap
        slot.box(kit.GATPOLY, strap.left, strap.bottom - 10, strap.right, strap.top)
        slot.box(kit.METAL1, strap.left, strap.bottom, strap.right, strap.top)
        cut = nm(kit.RULES["Cnt.a"])
        middle = (strap.bottom + strap.top) // 2 - cut // 2
        for x in range(strap.left + 110, strap.right - 110 - cut + 1, 340):
            slot.box(kit.CONT, x, middle, x + cut, middle + cut)

    def draw_sources(self, slot, bar=SOURCE_STRAP):
        """Both sources down to one Metal1 bar under the unit (y range)."""
        for source in self.sources:
            slot.box(kit.METAL1, source.left, bar[0], source.right, source.bottom)
        slot.box(kit.METAL1, self.sources[0].left, bar[0], self.sources[1].right, bar[1])

    def tie_sources(self, slot):
        """Source strap onto the rail."""
        slot.box(kit.METAL1, self.sources[0].left, RAIL[1] - 10, self.sources[1].right, SOURCE_STRAP[1])

    def wire_drain(self, slot, track):
        """Drain up through a Metal2 pad to its Metal3 track (y range)."""
        left, right = self.drain_pad
        low, high = track
        top = self.height
        slot.via(1, 2, left, top - 600, right, top - 100)
        slot.box(kit.METAL2, left, top - 600, right, high)
        slot.via(2, 3, left - 100, low, right + 100, high)

    def wire_gate(self, slot, track):
        """Gate strap up through a Metal2 stub to its Metal3 track (y range)."""
        left, right = self.gate_stub
        strap = self.strap
        low, high = track
        slot.via(1, 2, left, strap.bottom, right, strap.top)
        slot.box(kit.METAL2, left, strap.bottom, right, high)
        slot.via(2, 3, left, low, right, high)

    def draw_row(self, row, roles, column_x, wire):
        """Units along a row with a dummy at each end; wire(slot, role) draws every unit that is no dummy."""
        for column, role in enumerate(padded(roles)):
            slot = row.moved(db.Trans(column_x(column), 0))
            slot.place(self.cell, db.Trans())
            self.draw_strap(slot)
            if role == "D":
                self.short(slot)
            else:
                wire(slot, role)

    def short(self, slot):
        """Dummy: gate and drain on the source strap, which sits on the rail."""
        strap, drain = self.strap, self.drain
        left, right = self.gate_stub
        self.draw_sources(slot)
        self.tie_sources(slot)
        slot.box(kit.METAL1, drain.left, SOURCE_STRAP[0], drain.right, drain.top)
        slot.via(1, 2, left, strap.bottom, right, strap.top)
        slot.box(kit.METAL2, left, SOURCE_STRAP[0], right, strap.top)
        slot.via(1, 2, left, RAIL[0], right, SOURCE_STRAP[1], endcap="y")


def padded(roles):
    """A row's roles with the dummy at each end."""
    return "D" + roles + "D"


def dummy_count(rows):
    """Dummies in rows of roles, the end dummies included."""
    return sum(padded(roles).count("D") for roles in rows)


def rail_box(ring):
    """The ptap rail of a row in its ring, in the row's frame."""
    return db.Box(ring.left + RAIL_INSET, RAIL[0], ring.right - RAIL_INSET, RAIL[1])


def draw_rail(row, ring):
    """ptap rail under a row, its Metal1 run into the p+ ring at both ends."""
    rail = rail_box(ring)
    row.place(pcells.ptap(row.layout, rail.width(), rail.height()), db.Trans(rail.left, rail.bottom))
    row.box(kit.METAL1, ring.left - 10, rail.bottom, ring.right + 10, rail.top)


def draw_oxide(canvas, ring, y_top):
    """One ThickGateOx region over every row and rail, inside the ring."""
    canvas.box(kit.THICK_OXIDE, ring.left + RAIL_INSET - OXIDE_MARGIN, -y_top - OXIDE_MARGIN // 2,
               ring.right - RAIL_INSET + OXIDE_MARGIN, y_top + OXIDE_MARGIN // 2)
