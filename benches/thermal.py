#!/usr/bin/env python3
# ------------------------------------------------------------------
# thermal.py    input offset from the heat of vga_driver's layout
# ------------------------------------------------------------------
# Run by signoff as a command bench at each corner.  The device powers
# come from an operating point of the schematic under the corner's header
# and are placed on the drawn layout: an extracted netlist is flat and
# renumbers its devices, so it cannot name the instance of a device.  The
# netlist under test must still be vga_driver with the bench's ports.

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aloft_cells.analysis import spice, thermal  # noqa: E402


def main(argv):
    if len(argv) > 2:
        print("usage: thermal.py [GDS]", file=sys.stderr)
        return 2
    gds = Path(argv[1]) if len(argv) == 2 else thermal.GDS
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"thermal: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except ValueError:
        print(f"thermal: SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise thermal.ThermalError(f"no file {path}")
        thermal.check_ports(netlist.read_text())
        result = thermal.analyse(f".include {header.resolve()}", temp, folder, gds)
        lines = thermal.figures(result)
    except (thermal.ThermalError, spice.SimulationError, OSError) as error:
        print(f"thermal: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    print(f"* {corner} at {temp:g} C, vctrl {thermal.VCTRL:g} V, {time.monotonic() - started:.1f} s")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
