# ------------------------------------------------------------------
# generate.py   parameters to a GDS file, for every primitive
# ------------------------------------------------------------------

import dataclasses
import importlib
import os
from pathlib import Path

from .layout.ring import RingSizes
from .params import ParameterError

PRIMITIVES = ("hbt_pair_abba", "guard_ring", "hbt_bias_mirror", "hvnmos_tail_mirror", "hvnmos_mirror_bank",
              "hvnmos_cg_pair", "rppd_load_pair", "cmim_array", "hbt_steering_quad")


def module(cell):
    if cell not in PRIMITIVES:
        raise ParameterError("cell", f"'{cell}' is no primitive; known: {', '.join(PRIMITIVES)}")
    return importlib.import_module(f"aloft_cells.primitives.{cell}")


def make_params(cell, given):
    """Checked parameters of a primitive from a plain dict; nested 'ring' holds the ring sizes."""
    kind = module(cell).Params
    given = dict(given or {})
    known = {field.name for field in dataclasses.fields(kind)}
    if unknown := sorted(set(given) - known):
        raise ParameterError(unknown[0], f"is no parameter of {cell}")
    if "ring" in given:
        ring = given["ring"]
        if not isinstance(ring, dict):
            raise ParameterError("ring", "must be a table of ring sizes")
        fields = {field.name for field in dataclasses.fields(RingSizes)}
        if unknown := sorted(set(ring) - fields):
            raise ParameterError(unknown[0], "is no ring size")
        given["ring"] = RingSizes(**ring)
    return kind(**given).check()


def generate(cell, out, given=None, name=None):
    """Check every parameter first, so a refused cell leaves no file behind."""
    chosen = make_params(cell, given)
    from .layout import pcells

    layout = pcells.new_layout()
    top = module(cell).build(layout, chosen, name or cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(".partial." + out.name)
    layout.write(str(partial))
    os.replace(partial, out)
    return top
