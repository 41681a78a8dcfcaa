# ------------------------------------------------------------------
# wide_space.py   TopMetal2 space beside a wide line over a long run
# ------------------------------------------------------------------
#
# The kit's layout rule TM2.bR: a TopMetal2 line wider than 5.0 um keeps
# 5.0 um of space to any TopMetal2 over a parallel run of more than 50.0 um.
# The kit's KLayout deck takes the wide part as TopMetal2 opened by half
# the width and checks its separation from TopMetal2 with shielding on; a
# wide line's own edge then lies on the wide part's edge and shields it, so
# the deck reports no line that is wide over its whole width (the case
# tests/cases/wide_space/apart.json).  This check takes the same wide part
# and the same projection limit with shielding off, which also reports a
# notch between two wide straps of one polygon.

import argparse
import sys

import klayout.db as db

from .. import kit
from .ring_and_dummy import RuleError, judge, read, region, top_cell

SPACE_NM = 5000      # TM2.bR
WIDTH_NM = 5000      # a line wider than this is wide
RUN_NM = 50000       # over a parallel run of more than this


def findings(cell):
    """One line per place where TopMetal2 comes nearer than 5 um to a wide line over a run of more than 50 um."""
    metal = region(cell, kit.TOPMETAL2)
    if metal.is_empty():
        raise RuleError(f"{cell.name} draws no TopMetal2 on {kit.TOPMETAL2[0]}/{kit.TOPMETAL2[1]}")
    half = WIDTH_NM // 2
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(wide, SPACE_NM, False, db.Metrics.Euclidian, None, RUN_NM + 1, None, False)
    # The check sees a gap twice when both lines are wide, once from each
    # side, as the same pair of edges; one line per gap, named by its centre.
    gaps = {}
    for pair in pairs.each():
        centre = pair.bbox().center()
        gaps[(centre.x, centre.y)] = (centre, pair.distance(), min(pair.first.length(), pair.second.length()))
    return [f"TopMetal2 {space / 1000:.3f} um beside a line wider than {WIDTH_NM / 1000:g} um over {run / 1000:.3f} um "
            f"at ({centre.x / 1000:g}, {centre.y / 1000:g}); TM2.bR needs {SPACE_NM / 1000:g} um"
            for centre, space, run in sorted(gaps.values(), key=lambda item: (item[0].x, item[0].y))]


def check(path, name=None):
    layout = read(path)
    return findings(top_cell(layout, name))


def main(argv=None):
    parser = argparse.ArgumentParser(description="TopMetal2 space beside a line wider than 5 um over a run of more than 50 um (TM2.bR).")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="top cell, when a file holds several")
    args = parser.parse_args(argv)
    return judge(args.gds, check, args.cell, "TopMetal2 keeps 5 um beside every line wider than 5 um over runs of more than 50 um")


if __name__ == "__main__":
    sys.exit(main())
