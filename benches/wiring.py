#!/usr/bin/env python3
# ------------------------------------------------------------------
# wiring.py     wiring capacitance of one extracted primitive
# ------------------------------------------------------------------
# Run by signoff as a command bench without corners: it reads the
# capacitors of the netlist under test and prints, for each signal
# port, its capacitance to ground, to its partner and to other nets.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aloft_cells.analysis import coupling  # noqa: E402


def figures(text, cell, generator):
    """Each port's figures, then the larger node figure of each pair of partners."""
    report = coupling.cell_report(text, cell, generator)
    lines = []
    for port, found in report.items():
        for key in ("ground", "partner", "other", "node"):
            lines.append(f"{port}_{key}_ff = {found[key] * 1e15:.3f}")
    for first, second in coupling.PARTNERS[generator].items():
        worst = max(report[first]["node"], report[second]["node"])
        lines.append(f"{first}{second}_node_ff = {worst * 1e15:.3f}")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: wiring.py GENERATOR CELL", file=sys.stderr)
        return 2
    generator, cell = argv[1:]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print(f"error: SIGNOFF_NETLIST is not a file: {netlist!r}", file=sys.stderr)
        return 1
    try:
        print("\n".join(figures(Path(netlist).read_text(), cell, generator)))
    except coupling.CouplingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
