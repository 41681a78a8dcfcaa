# ------------------------------------------------------------------
# synthetic.py  small GDS layouts drawn from the case files
# ------------------------------------------------------------------

import klayout.db as db

from aloft_cells import kit

PITCH = (8550, 7110)
BODY = (6750, 5310)


def _box(cell, spec, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _label(cell, spec, text, x, y):
    cell.shapes(cell.layout().layer(spec[0], kit.TEXT)).insert(db.Text(text, db.Trans(db.Point(x, y))))


def _device_ring(cell, x, y, width, height):
    """A closed p+ ring just outside one body, as npn13G2 draws its own."""
    outer = db.Box(x - width // 2 - 500, y - height // 2 - 500, x + width // 2 + 500, y + height // 2 + 500)
    inner = outer.enlarged(-300, -300)
    ring = db.Region(outer) - db.Region(inner)
    for spec in (kit.ACTIV, kit.PSD):
        cell.shapes(cell.layout().layer(*spec)).insert(ring)


def ring_case(spec, path):
    """Unit bodies in rows with end dummies, a p+ ring and the group marker."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("case")
    rows, columns = spec["rows"], spec["columns"]
    width, height = spec.get("body", BODY)
    dummy = spec.get("dummy_body", [width, height])
    for r in range(rows):
        y = r * PITCH[1]
        for c in range(columns):
            x = c * PITCH[0]
            _box(cell, kit.TRANS, x - width // 2, y - height // 2, x + width // 2, y + height // 2)
        for side, x in (("left", -PITCH[0]), ("right", columns * PITCH[0])):
            if spec["dummies"][side][r]:
                _box(cell, kit.TRANS, x - dummy[0] // 2, y - dummy[1] // 2, x + dummy[0] // 2, y + dummy[1] // 2)
        if spec.get("device_rings"):
            for c in range(-1, columns + 1):
                _device_ring(cell, c * PITCH[0], y, width, height)
    if spec.get("marker", True):
        _box(cell, kit.MATCHED_GROUP, -PITCH[0] // 2, -PITCH[1] // 2, columns * PITCH[0] - PITCH[0] // 2, rows * PITCH[1] - PITCH[1] // 2)
    ring = spec["ring"]
    if ring != "none":
        left, bottom = -2 * PITCH[0], -PITCH[1]
        right, top = (columns + 1) * PITCH[0], rows * PITCH[1]
        strips = [(left, bottom, right, bottom + 600), (left, top - 600, right, top),
                  (left, bottom, left + 600, top), (right - 600, bottom, right, top)]
        if ring == "gap":
            middle = (bottom + top) // 2
            strips[3:] = [(right - 600, bottom, right, middle - 500), (right - 600, middle + 500, right, top)]
        for strip in strips:
            _box(cell, kit.ACTIV, *strip)
            _box(cell, kit.PSD, strip[0] - 30, strip[1] - 30, strip[2] + 30, strip[3] + 30)
        if ring != "no_contacts":
            for x in range(left + 300, right - 300, 1000):
                _box(cell, kit.CONT, x - 80, bottom + 220, x + 80, bottom + 380)
    layout.write(str(path))
    return path


def centroid_case(spec, path):
    """Emitter windows in slots, each group joined to its own labelled net."""
    layout = db.Layout()
    layout.dbu = kit.DBU
    cell = layout.create_cell("case")
    shifts = spec.get("shift", {})
    moved = {tuple(place): offset for place, offset in (spec.get("move") or [])}
    rows = spec["rows"]
    buses = {"A": (kit.METAL2, 2000), "B": (kit.METAL4, -2000)}
    right = len(rows[0]) * PITCH[0]
    for r, row in enumerate(rows):
        y0 = -r * PITCH[1]
        for c, letter in enumerate(row):
            if letter not in buses:
                continue
            dx, dy = shifts.get(letter, (0, 0))
            ex, ey = moved.get((r, c), (0, 0))
            x, y = c * PITCH[0] + dx + ex, y0 + dy + ey
            _box(cell, kit.EMWIND, x - 35, y - 450, x + 35, y + 450)
            _box(cell, kit.METAL1, x - 350, y - 780, x + 350, y + 780)
            bus_y = y0 + buses[letter][1]
            _box(cell, kit.METAL1, x - 150, y, x + 150, bus_y + (150 if letter == "A" else -150))
            for spec_layer in ([kit.VIA1] if letter == "A" else [kit.VIA1, kit.VIA2, kit.VIA3]):
                _box(cell, spec_layer, x - 95, bus_y - 95, x + 95, bus_y + 95)
            for metal in ([] if letter == "A" else [kit.METAL2, kit.METAL3]):
                _box(cell, metal, x - 150, bus_y - 150, x + 150, bus_y + 150)
        for letter, (metal, offset) in buses.items():
            trunk = -2000 if letter == "A" else right + 1000
            _box(cell, metal, min(trunk, 0) - 300, y0 + offset - 300, max(trunk + 300, right), y0 + offset + 300)
    for letter, (metal, offset), name in (("A", buses["A"], "e1"), ("B", buses["B"], "e2")):
        trunk = -2000 if letter == "A" else right + 1000
        low = -(len(rows) - 1) * PITCH[1] + offset - 300
        _box(cell, metal, trunk - 300, low, trunk + 300, offset + 300)
        _label(cell, metal, name, trunk, offset)
    layout.write(str(path))
    return path


def _label_point(cell, text):
    layout = cell.layout()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                return shape, shape.text_pos
    raise KeyError(f"no label {text}")


def moved_case(source, spec, path):
    """A generated layout with the shapes, instance or label at one port label moved by spec['by'] (dbu)."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    label, point = _label_point(cell, spec["label"])
    shift = db.Trans(*spec["by"])
    if spec["move"] == "label":
        label.transform(shift)
    elif spec["move"] == "shapes":
        index = layout.find_layer(*spec["layer"])
        chosen = [shape for shape in cell.shapes(index).each() if not shape.is_text() and shape.bbox().contains(point)]
        assert chosen, f"no shape on {spec['layer']} under {spec['label']}"
        for shape in chosen:
            shape.transform(shift)
    elif spec["move"] == "instance":
        chosen = [inst for inst in cell.each_inst() if inst.cell.basic_name() == "npn13G2"
                  and inst.bbox().left < point.x < inst.bbox().right]
        assert len(chosen) == 1, f"{len(chosen)} devices under {spec['label']}"
        chosen[0].transform(shift)
    else:
        raise ValueError(f"unknown move {spec['move']}")
    layout.write(str(path))
    return path
