# ------------------------------------------------------------------
# trunks.py     vertical Metal2 port trunks beside an array
# ------------------------------------------------------------------

from .. import kit

WIDTH = 1000
PITCH = 1500
MARGIN = 500


def span(edge, index):
    """x range of the index-th trunk left of an array edge, innermost first."""
    inner = edge - MARGIN - index * PITCH
    return inner - WIDTH, inner


def draw(canvas, x_range, y_top, name):
    """A trunk over the array height, with its port pin and label at the middle."""
    x1, x2 = x_range
    canvas.box(kit.METAL2, x1, -y_top + MARGIN, x2, y_top - MARGIN)
    canvas.box((kit.METAL2[0], kit.PIN), x1, -500, x2, 500)
    canvas.label(2, name, (x1 + x2) // 2, 0)
