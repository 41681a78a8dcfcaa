# ------------------------------------------------------------------
# route.py      top-level wires and via stacks of vga_driver
# ------------------------------------------------------------------

import math

import klayout.db as db

from .. import kit
from ..layout.draw import nm, snap

# ------------------------------------------------------------------
# Layers and cuts, in nm
# ------------------------------------------------------------------

VIAS = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}

# cut size, space, enclosure on the endcap axis, enclosure on the other axis
CUTS = {1: (190, 220, 50, 10), 2: (190, 220, 50, 10), 3: (190, 220, 50, 10), 4: (190, 220, 50, 10),
        5: (420, 420, 420, 420), 6: (900, 1060, 500, 500)}

ARRAY_SPACE = 290

# least width a level may take in a stack
PAD = {1: 160, 2: 200, 3: 200, 4: 200, 5: 200, 6: 1640, 7: 2000}

# DC current density: mA/um of width, mA a cut
DENSITY = {1: 1.0, 2: 2.0, 3: 2.0, 4: 2.0, 5: 2.0, 6: 15.0, 7: 16.0}
CUT_DENSITY = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 1.4, 6: 10.0}
MARGIN = 1.1


def milliamps(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current < 0:
        raise ValueError(f"{current!r} is not a current in mA")
    return float(current)


def width_for(metal, current):
    """Least width in nm that carries 'current' mA with the margin, on the 5 nm grid."""
    if metal not in DENSITY:
        raise ValueError(f"no metal {metal!r} to size")
    need = MARGIN * milliamps(current) / DENSITY[metal] * 1000
    # Take 1e-9 off before rounding up, so the current a width carries exactly
    # (2.5 um of Metal3 for 5 / 1.1 mA) does not ask for the next 10 nm.
    return max(PAD[metal], int(math.ceil(need / 10 - 1e-9)) * 10)


def cuts_for(level, current):
    if level not in CUT_DENSITY:
        raise ValueError(f"no via level {level!r} to size")
    return max(1, math.ceil(MARGIN * milliamps(current) / CUT_DENSITY[level] - 1e-9))


def spread(low, high, size, space):
    """Left edges of as many cuts as fit between low and high, centred."""
    room = high - low
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = snap(low + (room - used) / 2)
    return [start + k * (size + space) for k in range(count)]


class Router:
    """Boxes and cut arrays drawn on the top cell, each kept with its net."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.drawn = []
        self.short = []

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, metal, x1, y1, x2, y2, net):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
            raise ValueError(f"{net}: a box on metal {metal} is off the 5 nm grid: {box}")
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"{net}: an empty box on metal {metal}: {box}")
        self.cell.shapes(self.layer(kit.METALS[metal])).insert(box)
        self.drawn.append(("metal", metal, box, net))
        return box

    def wire(self, metal, points, width, net):
        """Manhattan wire through the points, 'width' nm wide, squared off at every corner."""
        half = int(round(width / 10)) * 5
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{net}: wire segment {(x1, y1)} to {(x2, y2)} is not Manhattan")
            self.box(metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, net)

    def cuts(self, level, box, endcap="x"):
        size, space, wide, narrow = CUTS[level]
        inset_x, inset_y = (wide, narrow) if endcap == "x" else (narrow, wide)
        xs = spread(box.left + inset_x, box.right - inset_x, size, space)
        ys = spread(box.bottom + inset_y, box.top - inset_y, size, space)
        if level <= 4 and len(xs) > 3 and len(ys) > 3:
            # arrays of more than three by three cuts keep the wider array space
            xs = spread(box.left + inset_x, box.right - inset_x, size, ARRAY_SPACE)
            ys = spread(box.bottom + inset_y, box.top - inset_y, size, ARRAY_SPACE)
        if not xs or not ys:
            raise ValueError(f"via level {level}: box {box} holds no cut")
        shapes = self.cell.shapes(self.layer(VIAS[level]))
        for x in xs:
            for y in ys:
                shapes.insert(db.Box(x, y, x + size, y + size))
        return len(xs) * len(ys)

    def stack(self, lower, upper, x1, y1, x2, y2, net, endcap="x", current=None):
        """Pads on every metal from 'lower' to 'upper' over the box and a full cut array at every level.

        With 'current' (mA), a level with fewer cuts than the current needs
        is recorded in 'short'; the current-density check judges the GDS.
        Returns the smallest Via1 to Via4 count.
        """
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        counts = []
        for metal in range(lower, upper + 1):
            self.box(metal, box.left, box.bottom, box.right, box.top, net)
        for level in range(lower, upper):
            count = self.cuts(level, box, endcap)
            self.drawn.append(("via", level, box, net, count))
            if current is not None and count < cuts_for(level, current):
                self.short.append((net, level, box, count, cuts_for(level, current)))
            if level <= 4:
                counts.append(count)
        return min(counts) if counts else 0

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer((kit.METALS[metal][0], kit.TEXT))).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.cell.shapes(self.layer((kit.METALS[metal][0], kit.PIN))).insert(db.Box(x1, y1, x2, y2))
        self.label(metal, text, (x1 + x2) // 2, (y1 + y2) // 2)


def um(value):
    return nm(value)
