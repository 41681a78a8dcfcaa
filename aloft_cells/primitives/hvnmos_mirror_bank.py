# ------------------------------------------------------------------
# hvnmos_mirror_bank.py   one reference, several sg13_hv_nmos output groups
# ------------------------------------------------------------------

import dataclasses
from typing import Optional

from .. import kit, params
from ..layout import patterns
from ..layout import ring as rings
from .hvnmos_tail_mirror import MirrorArray, check_unit, grid

LETTERS = "123456789"


@dataclasses.dataclass(frozen=True)
class Params:
    ratios: tuple = (40, 60, 2)     # stage-1 tail, stage-2 tail, gain-control interface
    width: float = 10.0             # um per unit, two fingers
    length: float = 1.0
    rows: Optional[int] = None
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        if not isinstance(self.ratios, tuple):
            raise params.ParameterError("ratios", f"{self.ratios!r} is not a tuple of even counts")
        if not self.ratios:
            raise params.ParameterError("ratios", "is empty; the bank needs at least one output group")
        if len(self.ratios) > len(LETTERS):
            raise params.ParameterError("ratios", f"{len(self.ratios)} groups; at most {len(LETTERS)}")
        for number, ratio in enumerate(self.ratios, 1):
            try:
                params.even("ratios", ratio)
            except params.ParameterError as error:
                raise params.ParameterError("ratios", f"group {number}: {str(error).split(': ', 1)[1]}") from None
        check_unit(self)
        self.ring.check()
        self.grid()
        return self

    def grid(self):
        return grid(sum(self.ratios) + 1, self.width, len(self.ratios) + 1, self.rows)

    @property
    def ports(self):
        return ("ref", *(f"out{number}" for number in range(1, len(self.ratios) + 1)), "vss", "vdd")


PORTS = Params().ports


def arrangement(ratios, rows, columns):
    """Rows of 'R', group digits and 'D'; group k is the digit k."""
    return patterns.about_centre(list(zip(LETTERS, ratios)), rows, columns)


def array(layout, p: Params):
    rows, columns = p.grid()
    outputs = {letter: f"out{number}" for number, letter in enumerate(LETTERS[: len(p.ratios)], 1)}
    return MirrorArray(layout, p, arrangement(p.ratios, rows, columns), outputs)


def build(layout, p: Params, name="hvnmos_mirror_bank"):
    p.check()
    top = layout.create_cell(name)
    array(layout, p).draw(top)
    return top
