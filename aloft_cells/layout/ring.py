# ------------------------------------------------------------------
# ring.py       double guard ring: p+ substrate ring in n-well ring
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from . import pcells
from .draw import Canvas, nm

WELL_OVER_TAP = 240  # ntap1 draws NWell and nBuLay 0.24 um past its Activ
CORNER_GAP = 200
PSD_OVER_TAP = 30


@dataclasses.dataclass(frozen=True)
class RingSizes:
    """Ring widths and the n-well to p+ spacing, in um."""

    p_width: float = 0.60
    n_width: float = 1.00
    spacing: float = 0.60

    def check(self):
        params.length("p_width", self.p_width, 2 * kit.RULES["Cnt.c"] + kit.RULES["Cnt.a"])
        params.length("n_width", self.n_width, kit.RULES["NBL.a"] - 2 * WELL_OVER_TAP / 1000)
        params.spacing("spacing", self.spacing)
        return self


@dataclasses.dataclass
class RingBoxes:
    p_inner: db.Box
    p_outer: db.Box
    n_inner: db.Box
    n_outer: db.Box
    outline: db.Box


def boxes(inner, sizes):
    p_outer = inner.enlarged(nm(sizes.p_width), nm(sizes.p_width))
    gap = nm(sizes.spacing) + WELL_OVER_TAP
    n_inner = p_outer.enlarged(gap, gap)
    n_outer = n_inner.enlarged(nm(sizes.n_width), nm(sizes.n_width))
    return RingBoxes(inner, p_outer, n_inner, n_outer, n_outer.enlarged(WELL_OVER_TAP, WELL_OVER_TAP))


def taps(found, rails=()):
    """{model: (area um2, perimeter um)} of the p+ ring and the rails inside it, and of the n+ ring.

    The rails count with the p+ ring, because the kit's LVS deck joins the
    parallel ptap1 between vss and the substrate into one device.
    """
    p_area = found.p_outer.area() - found.p_inner.area() + sum(rail.area() for rail in rails)
    p_perimeter = found.p_outer.perimeter() + found.p_inner.perimeter() + sum(rail.perimeter() for rail in rails)
    n_area = found.n_outer.area() - found.n_inner.area()
    n_perimeter = found.n_outer.perimeter() + found.n_inner.perimeter()
    return {"ptap1": (p_area / 1e6, p_perimeter / 1e3), "ntap1": (n_area / 1e6, n_perimeter / 1e3)}


def _strips(inner, outer, gap):
    """Four strips of a ring: full-width bottom and top, sides between them.

    The sides stop short of the top and bottom strips, because the PCells
    put contacts 0.07 um from a strip's end and two such ends would break
    Cnt.b.  The ring's own Activ and Metal1 close the gaps.
    """
    return [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom + gap, inner.left, inner.top - gap),
            db.Box(inner.right, inner.bottom + gap, outer.right, inner.top - gap)]


def draw(canvas: Canvas, inner, sizes=RingSizes()):
    """Draw the ring around the inner box (nm) and return its boxes."""
    sizes.check()
    found = boxes(inner, sizes)
    layout = canvas.layout
    for kind, (low, high) in (("p", (found.p_inner, found.p_outer)), ("n", (found.n_inner, found.n_outer))):
        maker = pcells.ptap if kind == "p" else pcells.ntap
        for strip in _strips(low, high, CORNER_GAP):
            canvas.place(maker(layout, strip.width(), strip.height()), db.Trans(strip.left, strip.bottom))
        for strip in _strips(low, high, 0):
            for layer in (kit.ACTIV, kit.METAL1):
                canvas.box(layer, strip.left, strip.bottom, strip.right, strip.top)
            if kind == "p":
                implant = strip.enlarged(PSD_OVER_TAP, PSD_OVER_TAP)
                canvas.box(kit.PSD, implant.left, implant.bottom, implant.right, implant.top)
                canvas.box(kit.SUBSTRATE, strip.left, strip.bottom, strip.right, strip.top)
    return found


def label(canvas, found, vss="vss", vdd="vdd"):
    """Port labels on the bottom strips of both rings."""
    p, n = found.p_outer, found.n_outer
    canvas.label(1, vss, (p.left + p.right) // 2, (p.bottom + found.p_inner.bottom) // 2)
    canvas.label(1, vdd, (n.left + n.right) // 2, (n.bottom + found.n_inner.bottom) // 2)
