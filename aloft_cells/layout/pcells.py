# ------------------------------------------------------------------
# pcells.py     kit PCells of SG13_dev in a fresh layout
# ------------------------------------------------------------------

import klayout.db as db

from .. import kit


def new_layout():
    if db.Library.library_by_name(kit.LIBRARY) is None:
        raise kit.KitError(f"the PCell library {kit.LIBRARY} is not loaded; run under 'klayout -zz' "
                           "with KLAYOUT_PATH at the kit's klayout folder")
    layout = db.Layout()
    layout.technology_name = kit.TECHNOLOGY
    layout.dbu = kit.DBU
    return layout


def device(layout, name, **parameters):
    """A kit PCell; parameters are given as the kit expects them, lengths as strings such as '0.9u'."""
    cell = layout.create_cell(name, kit.LIBRARY, parameters)
    if cell is None:
        raise kit.KitError(f"{kit.LIBRARY} has no PCell {name}")
    if cell.bbox().empty():
        raise kit.KitError(f"{name} with {parameters} drew nothing")
    return cell


def npn(layout, nx):
    return device(layout, "npn13G2", Nx=nx, le=kit.NPN_LE)


def microns(value_nm):
    return f"{value_nm / 1000:.3f}u"


def ptap(layout, width_nm, length_nm):
    return device(layout, "ptap1", w=microns(width_nm), l=microns(length_nm))


def ntap(layout, width_nm, length_nm):
    return device(layout, "ntap1", w=microns(width_nm), l=microns(length_nm))


def shapes_on(cell, spec):
    """Boxes of one layer in a cell and its children, in the cell's coordinates."""
    index = cell.layout().find_layer(*spec)
    if index is None:
        return []
    found = cell.begin_shapes_rec(index)
    return [item.shape().bbox().transformed(item.trans()) for item in found.each() if not item.shape().is_text()]
