# ------------------------------------------------------------------
# picture.py    datasheet picture of the built vga_driver layout
# ------------------------------------------------------------------

import argparse
import io
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from . import cells
from .schematic import ROOT
from .sizes import SIZES

COMMAND = "python -m aloft_cells.driver.picture"
GDS = ROOT / "build" / "gds" / "vga_driver.gds"
OUTPUT = ROOT / "doc" / "vga_driver_layout.svg"

TOP = "vga_driver"
DIVIDERS = "xdiv"
LOAD = "Rload"
LOAD_DEVICE = "rppd"

# ------------------------------------------------------------------
# Drawing constants, um and points
# ------------------------------------------------------------------

WIRING = (
    # label              layer           colour
    ("Metal3",           kit.METAL3,     "#1f77b4"),
    ("Metal4",           kit.METAL4,     "#2ca02c"),
    ("Metal5",           kit.METAL5,     "#9467bd"),
    ("TopMetal1 rails",  kit.TOPMETAL1,  "#ff7f0e"),
    ("TopMetal2 rails",  kit.TOPMETAL2,  "#d62728"),
)
WIRING_ALPHA  = 0.22
SMALLEST      = 1.0     # um2; smaller merged wiring is left out
MARGIN        = (34.0, 16.0)
PIN_GAP       = (16.0, 6.5)
NAME_SIZE     = 6.5
PIN_SIZE      = 6.0
FIGURE        = (10.0, 6.6)
SALT          = "vga_driver"


class PictureError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Reading the GDS
# ------------------------------------------------------------------

def read(gds):
    """(layout, top cell) of the GDS, whose only top cell must be vga_driver."""
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds} (make driver-layout builds it)")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: {error}") from error
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [TOP]:
        raise PictureError(f"{gds}: top cell {', '.join(tops) or 'missing'}, not {TOP}")
    return layout, layout.top_cell()


def um_box(box, dbu):
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


def instances(top):
    """[(schematic instance, box in um)] for every cell placed in the top cell."""
    table = cells.cells()
    divider = table[DIVIDERS][0]
    by_cell = {name: instance for instance, (name, _, _) in table.items() if instance != DIVIDERS}
    dbu = top.layout().dbu
    found, dividers = {}, []
    for placed in top.each_inst():
        cell = placed.cell
        if placed.is_regular_array():
            raise PictureError(f"{cell.name} is placed as an array, which has no single schematic instance")
        box = um_box(placed.bbox(), dbu)
        if cell.name == divider:
            dividers.append(box)
            continue
        if cell.name in by_cell:
            name = by_cell[cell.name]
        elif cell.basic_name() == LOAD_DEVICE:
            name = LOAD
        else:
            raise PictureError(f"cell {cell.name} matches no instance of the schematic")
        if name in found:
            raise PictureError(f"{name} ({cell.name}) is placed twice")
        found[name] = box

    missing = [name for name in (*by_cell.values(), LOAD) if name not in found]
    if missing:
        raise PictureError(f"not placed: {', '.join(missing)}")
    legs = sum(SIZES.divider_legs)
    if len(dividers) != legs:
        raise PictureError(f"{len(dividers)} {divider} placed, the schematic has {legs}")

    # The dividers share one cell, so their names come from position. The
    # floorplan puts xdiv1 at the right and steps each next leg to the left.
    dividers.sort(key=lambda box: -(box[0] + box[2]))
    for number, box in enumerate(dividers, 1):
        found[f"{DIVIDERS}{number}"] = box
    return sorted(found.items())


def wiring(top):
    """{label: [polygons as (hull, holes) in um]} of the top cell's own shapes, merged per layer."""
    layout = top.layout()
    dbu = layout.dbu
    found = {}
    for label, (number, datatype), _ in WIRING:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        polygons = []
        for polygon in db.Region(top.shapes(index)).merged().each():
            if polygon.area() * dbu * dbu < SMALLEST:
                continue
            hull = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
            holes = [[(point.x * dbu, point.y * dbu) for point in polygon.each_point_hole(k)]
                     for k in range(polygon.holes())]
            polygons.append((hull, holes))
        found[label] = polygons
    return found


def pins(top):
    """[(name, x, y)] in um of every text of the top cell that sits in a pin box on its own metal."""
    layout = top.layout()
    dbu = layout.dbu
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.PIN:
            continue
        boxes = list(db.Region(top.shapes(index)).each())
        layers = [index]
        text_index = layout.find_layer(info.layer, kit.TEXT)
        if text_index is not None:
            layers.append(text_index)
        for layer in layers:
            for shape in top.shapes(layer).each():
                if not shape.is_text():
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                if any(box.inside(point) for box in boxes):
                    found.add((shape.text.string, point.x * dbu, point.y * dbu))
    return sorted(found)


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def side(x, y, outline):
    left, bottom, right, top = outline
    distances = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
    return min(distances, key=distances.get)


def spread(positions, gap):
    """Positions moved apart to at least gap, each crowded group centred on where its members were."""
    groups = []
    for position in positions:
        groups.append([position])
        while len(groups) > 1:
            last, before = groups[-1], groups[-2]
            start = sum(last) / len(last) - gap * (len(last) - 1) / 2
            end = sum(before) / len(before) + gap * (len(before) - 1) / 2
            if start >= end + gap:
                break
            groups[-2:] = [before + last]
    placed = []
    for group in groups:
        start = sum(group) / len(group) - gap * (len(group) - 1) / 2
        placed += [start + gap * k for k in range(len(group))]
    return placed


def pin_labels(found, outline):
    """[(name, dot x, dot y, text x, text y, side)] with each text just outside the nearest edge, spread along it."""
    left, bottom, right, top = outline
    placed = []
    for edge in ("left", "right", "bottom", "top"):
        along = [(name, x, y) for name, x, y in found if side(x, y, outline) == edge]
        vertical = edge in ("left", "right")
        gap = PIN_GAP[1] if vertical else PIN_GAP[0]
        along.sort(key=lambda pin: (pin[2] if vertical else pin[1], pin[0]))
        positions = spread([y if vertical else x for _, x, y in along], gap)
        for (name, x, y), position in zip(along, positions):
            if edge == "left":
                placed.append((name, x, y, left - 2.0, position, edge))
            elif edge == "right":
                placed.append((name, x, y, right + 2.0, position, edge))
            elif edge == "bottom":
                placed.append((name, x, y, position, bottom - 2.0, edge))
            else:
                placed.append((name, x, y, position, top + 2.0, edge))
    return placed


def compound(polygons):
    from matplotlib.path import Path as Shape
    rings = []
    for hull, holes in polygons:
        for ring in (hull, *holes):
            rings.append(Shape([*ring, ring[0]], closed=True))
    return Shape.make_compound_path(*rings)


def draw(layout, top):
    """The figure of the top cell: wiring, instance outlines and names, pins, axis and title."""
    from matplotlib.figure import Figure
    from matplotlib.patches import PathPatch, Patch, Rectangle

    outline = um_box(top.bbox(), layout.dbu)
    left, bottom, right, upper = outline
    figure = Figure(figsize=FIGURE)
    axis = figure.subplots()

    # wiring
    handles = []
    layers = wiring(top)
    for label, _, colour in WIRING:
        polygons = layers.get(label, [])
        if polygons:
            axis.add_patch(PathPatch(compound(polygons), facecolor=colour, edgecolor="none", alpha=WIRING_ALPHA))
        handles.append(Patch(facecolor=colour, alpha=WIRING_ALPHA, label=label))

    # outlines and names
    for name, (x1, y1, x2, y2) in instances(top):
        width, height = x2 - x1, y2 - y1
        axis.add_patch(Rectangle((x1, y1), width, height, fill=False, edgecolor="black", linewidth=0.7))
        if width < 15.0 and height < 15.0:
            axis.text((x1 + x2) / 2, y2 + 1.0, name, fontsize=NAME_SIZE, ha="center", va="bottom")
        else:
            turn = 90 if height > 2 * width else 0
            axis.text((x1 + x2) / 2, (y1 + y2) / 2, name, fontsize=NAME_SIZE, ha="center", va="center", rotation=turn)

    # pins
    alignment = {"left": ("right", "center"), "right": ("left", "center"),
                 "bottom": ("center", "top"), "top": ("center", "bottom")}
    for name, x, y, text_x, text_y, edge in pin_labels(pins(top), outline):
        axis.plot([x], [y], marker="o", markersize=3.0, color="black", linestyle="none")
        ha, va = alignment[edge]
        axis.text(text_x, text_y, name, fontsize=PIN_SIZE, ha=ha, va=va, color="black", fontweight="bold")

    axis.set_xlim(left - MARGIN[0], right + MARGIN[0])
    axis.set_ylim(bottom - MARGIN[1], upper + MARGIN[1])
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.tick_params(labelsize=8)
    axis.set_title(f"{TOP}   {right - left:.2f} x {upper - bottom:.2f} um", fontsize=10)
    axis.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=len(handles),
                fontsize=7, frameon=False)
    figure.tight_layout()
    return figure


# ------------------------------------------------------------------
# Writing the SVG
# ------------------------------------------------------------------

def shown(path):
    """The path relative to the repository, or just its name, so the SVG holds no absolute path."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def svg(figure, gds):
    import matplotlib

    buffer = io.StringIO()
    with matplotlib.rc_context({"svg.fonttype": "none", "svg.hashsalt": SALT}):
        figure.savefig(buffer, format="svg", metadata={"Date": None, "Title": f"{TOP} layout"})
    text = buffer.getvalue()
    note = (f"<!-- Generated by {COMMAND} from the built GDS ({shown(gds)}).\n"
            f"     It must not be edited. Rebuild the GDS and rerun the command instead. -->\n")
    head, newline, rest = text.partition("\n")
    if not head.startswith("<?xml"):
        raise PictureError("matplotlib wrote no XML declaration to put the note under")
    return head + newline + note + rest


def write(gds=GDS, output=OUTPUT):
    layout, top = read(gds)
    figure = draw(layout, top)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(svg(figure, gds), encoding="utf-8")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        output = write(args.gds, args.output)
    except PictureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {shown(output)} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
