# ------------------------------------------------------------------
# guard_ring.py   stand-alone double guard ring
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import ring as rings
from ..layout.draw import Canvas, nm

PORTS = ("vss", "vdd")


@dataclasses.dataclass(frozen=True)
class Params:
    width: float = 10.0
    height: float = 10.0
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.length("width", self.width, 1.0)
        params.length("height", self.height, 1.0)
        self.ring.check()
        return self


def build(layout, p: Params, name="guard_ring"):
    p.check()
    top = layout.create_cell(name)
    canvas = Canvas(top)
    inner = db.Box(-nm(p.width / 2), -nm(p.height / 2), nm(p.width / 2), nm(p.height / 2))
    found = rings.draw(canvas, inner, p.ring)
    rings.label(canvas, found)
    return top
