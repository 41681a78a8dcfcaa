#!/usr/bin/env python3
# ------------------------------------------------------------------
# balance.py    pair balance and node load of the extracted driver
# ------------------------------------------------------------------
# Run by signoff as a command bench without corners on the R+C netlist
# of the driver. It prints each node against its budget and each pair's
# capacitance and resistance difference.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aloft_cells.analysis import balance  # noqa: E402


def main(argv):
    if len(argv) > 2:
        print("usage: balance.py [CELL]", file=sys.stderr)
        return 2
    cell = argv[1] if len(argv) == 2 else balance.CELL
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print(f"error: SIGNOFF_NETLIST is not a file: {netlist!r}", file=sys.stderr)
        return 1
    try:
        print("\n".join(balance.lines(Path(netlist).read_text(), cell)))
    except balance.BalanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
