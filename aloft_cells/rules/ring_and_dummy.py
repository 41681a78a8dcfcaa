# ------------------------------------------------------------------
# ring_and_dummy.py   guard-ring and end-dummy rule for matched groups
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import kit

# Device bodies that make up matched rows, one merged shape each: the
# npn13G2 TRANS marker, a MOS channel, an rppd body, a MIM plate
BODIES = {
    "npn13G2": lambda cell: region(cell, kit.TRANS),
    "mos": lambda cell: region(cell, kit.GATPOLY) & region(cell, kit.ACTIV),
    "rppd": lambda cell: region(cell, kit.RES_BODY),
    "cap_cmim": lambda cell: region(cell, kit.MIM),
}
SAME_SIZE_NM = 10


class RuleError(RuntimeError):
    """The rule could not judge the layout."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {str(error).splitlines()[0]}") from None
    return layout


def top_cell(layout, name=None):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"no cell {name}")
        return cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{len(tops)} top cells; name one")
    return tops[0]


def region(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def bodies(cell):
    """[(kind, box)] of every device body in the cell."""
    return [(kind, polygon.bbox()) for kind, find in BODIES.items() for polygon in find(cell).merged().each()]


def rows_of(units):
    """Units grouped into rows by centre height; a row holds units that overlap in y."""
    rows = []
    for kind, box in sorted(units, key=lambda item: item[1].center().y):
        if rows and box.bottom < rows[-1][-1][1].top and box.center().y - rows[-1][0][1].center().y < box.height():
            rows[-1].append((kind, box))
        else:
            rows.append([(kind, box)])
    return [sorted(row, key=lambda item: item[1].left) for row in rows]


def _alike(a, b):
    return abs(a.width() - b.width()) <= SAME_SIZE_NM and abs(a.height() - b.height()) <= SAME_SIZE_NM


def end_dummies(row, others):
    """Findings for the ends of one row: an alike device just beyond each end, outside the group."""
    boxes = [box for _, box in row]
    kind = row[0][0]
    gaps = [b.left - a.right for a, b in zip(boxes, boxes[1:])]
    reach = max(gaps) if gaps else boxes[0].width()
    y = boxes[0].center().y
    findings = []
    for side, end in (("left", boxes[0]), ("right", boxes[-1])):
        def beyond(box):
            gap = end.left - box.right if side == "left" else box.left - end.right
            return 0 <= gap <= reach + SAME_SIZE_NM

        near = [box for other_kind, box in others if other_kind == kind and _alike(box, end)
                and box.bottom < end.top and box.top > end.bottom and beyond(box)]
        if not near:
            findings.append(f"the row of {kind} at y = {y / 1000:g} um has no dummy at its {side} end")
    return findings


def ring_around(cell, area, devices=()):
    """Findings for the p+ substrate ring that must enclose the area.

    A device that draws its own closed p+ ring (npn13G2 does) is no guard
    ring, so such rings are left out before a gap is looked for.
    """
    tie = ((region(cell, kit.ACTIV) & region(cell, kit.PSD)) - region(cell, kit.NWELL)).merged()
    outline = db.Region(area)
    closed, loose = [], db.Region()
    for polygon in tie.each():
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for k in range(polygon.holes())]
        if any((outline - hole).is_empty() for hole in holes):
            closed.append(polygon)
        elif not any(hole.covering(db.Region(box)).count() for hole in holes for _, box in devices):
            loose.insert(polygon)
    if not closed:
        return ["the p+ ring around the group has a gap" if _surrounds(loose, area) else "the group has no p+ ring around it"]
    contacts = region(cell, kit.CONT)
    if not any(contacts.interacting(db.Region(polygon)).count() for polygon in closed):
        return ["the p+ ring around the group carries no contact"]
    return []


def _surrounds(tie, area):
    """p+ lies beyond all four sides of the area, facing it, but closes no ring."""
    far = 10 ** 8
    sides = [db.Box(-far, area.bottom, area.left, area.top), db.Box(area.right, area.bottom, far, area.top),
             db.Box(area.left, -far, area.right, area.bottom), db.Box(area.left, area.top, area.right, far)]
    return all(not (tie & db.Region(side)).is_empty() for side in sides)


def check_cell(cell):
    """Findings for every matched group of a cell; an empty list passes."""
    markers = region(cell, kit.MATCHED_GROUP)
    if markers.is_empty():
        raise RuleError(f"{cell.name} has no matched-group marker on {kit.MATCHED_GROUP[0]}/{kit.MATCHED_GROUP[1]}")
    devices = bodies(cell)
    findings = []
    for n, marker in enumerate(markers.each()):
        inside = db.Region(marker)
        units = [(kind, box) for kind, box in devices if inside.interacting(db.Region(box)).count() and
                 (db.Region(box) - inside).is_empty()]
        others = [(kind, box) for kind, box in devices if (kind, box) not in units]
        where = f"group {n + 1} at {marker.bbox().center().to_dtype(kit.DBU)}"
        if not units:
            findings.append(f"{where}: no matched device inside the marker")
            continue
        rows = rows_of(units)
        extent = db.Box()
        for row in rows:
            for finding in end_dummies(row, others):
                findings.append(f"{where}: {finding}")
            extent += sum((box for _, box in row), db.Box())
        for kind, box in others:
            if box.bottom < extent.top and box.top > extent.bottom and \
                    min(abs(box.right - extent.left), abs(box.left - extent.right)) <= box.width():
                extent += box
        findings += [f"{where}: {finding}" for finding in ring_around(cell, extent, devices)]
    return findings


def marked(cell):
    index = cell.layout().find_layer(*kit.MATCHED_GROUP)
    return index is not None and not cell.shapes(index).is_empty()


def check(path, name=None):
    """Findings for a cell, or for each placed primitive of a block that draws no group of its own.

    A block places its primitives turned, so each is judged in its own
    frame, where its rows run along x.
    """
    layout = read(path)
    top = top_cell(layout, name)
    if marked(top):
        return check_cell(top)
    children = [layout.cell(index) for index in top.called_cells() if marked(layout.cell(index))]
    if not children:
        raise RuleError(f"{top.name} and its subcells have no matched-group marker on "
                        f"{kit.MATCHED_GROUP[0]}/{kit.MATCHED_GROUP[1]}")
    return [f"{child.name}: {finding}" for child in sorted(children, key=lambda c: c.name) for finding in check_cell(child)]


def judge(paths, rule, cell, passed):
    """Print a line per finding and per file; 1 when any file fails or cannot be judged."""
    failed = False
    for path in paths:
        try:
            findings = rule(path, cell)
        except RuleError as error:
            print(f"ERROR {path}: {error}")
            failed = True
            continue
        for finding in findings:
            print(f"FAIL  {path}: {finding}")
        if findings:
            failed = True
        else:
            print(f"PASS  {path}: {passed}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Guard-ring and end-dummy rule for matched device groups.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="top cell, when a file holds several")
    args = parser.parse_args(argv)
    return judge(args.gds, check, args.cell, "every matched group has a closed p+ ring and a dummy at each row end")


if __name__ == "__main__":
    sys.exit(main())
