# ------------------------------------------------------------------
# draw.py       boxes, vias and labels on a layout cell
# ------------------------------------------------------------------

import klayout.db as db

from .. import kit

GRID = 5  # nm


def nm(microns):
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


class Canvas:
    """Shapes in nm on one cell, optionally through a transformation."""

    def __init__(self, cell, trans=None):
        self.cell = cell
        self.layout = cell.layout()
        self.trans = trans or db.Trans()

    def moved(self, trans):
        return Canvas(self.cell, self.trans * trans)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        if any(value % GRID for value in (x1, y1, x2, y2)):
            raise ValueError(f"a box on {spec} is off the {GRID} nm grid: {(x1, y1, x2, y2)}")
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(box.transformed(self.trans))
        return box

    def label(self, metal, text, x, y):
        number = kit.METALS[metal][0]
        self.cell.shapes(self.layer((number, kit.TEXT))).insert(db.Text(text, db.Trans(db.Point(x, y))).transformed(self.trans))

    def pin(self, metal, text, x1, y1, x2, y2):
        number = kit.METALS[metal][0]
        self.box((number, kit.PIN), x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) // 2, (y1 + y2) // 2)

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell_index(), self.trans * trans))

    def via(self, lower, upper, x1, y1, x2, y2, endcap="x"):
        """A via array from metal 'lower' up to 'upper' filling the box, with a pad on every metal.

        The cuts keep the endcap enclosure along one axis ('x' or 'y') and
        the plain enclosure along the other, as the kit allows.
        """
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        size, space = nm(kit.RULES["Vx.a"]), nm(kit.RULES["Vx.b"])
        wide, narrow = nm(kit.RULES["Vx.c1"]), nm(kit.RULES["V1.c"])
        inset_x, inset_y = (wide, narrow) if endcap == "x" else (narrow, wide)
        for metal in range(lower, upper + 1):
            self.box(kit.METALS[metal], x1, y1, x2, y2)
        xs = _spread(x1 + inset_x, x2 - inset_x, size, space)
        ys = _spread(y1 + inset_y, y2 - inset_y, size, space)
        if len(xs) > 3 and len(ys) > 3:
            # arrays of more than three by three cuts keep the wider array space
            wider = nm(kit.RULES["Vx.b1"])
            xs = _spread(x1 + inset_x, x2 - inset_x, size, wider)
            ys = _spread(y1 + inset_y, y2 - inset_y, size, wider)
        for level in range(lower, upper):
            for x in xs:
                for y in ys:
                    self.box(kit.VIAS[level], x, y, x + size, y + size)


def _spread(low, high, size, space):
    """Left edges of as many cuts as fit between low and high, centred."""
    room = high - low
    if room < size:
        raise ValueError(f"a via box of {room} nm cannot hold a {size} nm cut")
    n = (room - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = snap(low + (room - used) / 2)
    return [start + k * (size + space) for k in range(n)]


def turned_halves(canvas, rows, draw_row, row_y):
    """Draw the top half of a pair's rows, then the same half turned by 180 degrees about the centre.

    A single row is drawn once.  Turning carries each local net of the top
    half onto the other side's trunks, so the groups exchange without
    renaming anything.
    """
    half = rows if len(rows) == 1 else rows[: len(rows) // 2]
    for r, pattern in enumerate(half):
        draw_row(canvas, pattern, row_y(r))
        if len(rows) > 1:
            draw_row(canvas.moved(db.Trans(db.Trans.R180)), pattern, row_y(r))
