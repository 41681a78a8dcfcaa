# ------------------------------------------------------------------
# input_capacitance.py   input capacitance of vga_driver by hand
# ------------------------------------------------------------------

import argparse
import re
import sys

from . import spice
from ..driver.sizes import SIZES

COMMAND = "python -m aloft_cells.analysis.input_capacitance"

# Operating point of one input unit in the driver at tt, from the ac
# bench's operating point: base at vdd - 1.2 V, collector 2.255 V
BASE = 2.1
COLLECTOR = 2.255


class HandError(ValueError):
    pass


def hand(units, degeneration, junctions, miller):
    """Input capacitance of one side in F.

    junctions holds one unit's gm (S) and its cbe, cbep, cbc and cbcp (F).
    The base-emitter part is bootstrapped by the degeneration of the whole
    side, and the base-collector part sees the gain to the collector node
    (miller, the collector over the base swing, negative for this stage).
    """
    needed = ("gm", "cbe", "cbep", "cbc", "cbcp")
    if missing := [name for name in needed if name not in junctions]:
        raise HandError(f"no {', '.join(missing)} in the operating point")
    if units < 1 or degeneration < 0:
        raise HandError(f"{units} units, {degeneration} ohm is no input stage")
    bootstrap = 1 / (1 + units * junctions["gm"] * degeneration)
    emitter = (junctions["cbe"] + junctions["cbep"]) * bootstrap
    collector = (junctions["cbc"] + junctions["cbcp"]) * (1 - miller)
    return units * (emitter + collector)


def unit_deck(current):
    return (f"* one input unit of vga_driver at its operating point\n"
            + spice.header(spice.corner("tt"), devices=("hbt",))
            + f"vb b 0 {BASE}\nvc c 0 {COLLECTOR}\nie e 0 {current:g}\n"
            + "xq c b e 0 npn13G2 Nx=1\n.control\nop\nshow q : gm cbe cbep cbc cbcp\n.endc\n.end\n")


def junctions_from(text):
    found = {}
    for name in ("gm", "cbe", "cbep", "cbc", "cbcp"):
        match = re.search(rf"^\s*{name}\s+({spice.NUMBER})\s*$", text, flags=re.M)
        if match is None:
            raise HandError(f"ngspice printed no {name}")
        found[name] = float(match[1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--miller", type=float, default=-0.879,
                        help="collector over base swing at 1 GHz; the ac bench gave -0.879 at tt")
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "input_capacitance"))
    args = parser.parse_args(argv)
    i1, _ = SIZES.currents
    units = SIZES.input_pair.units
    try:
        junctions = junctions_from(spice.run(unit_deck(i1 / 2 / units), args.work, name="unit"))
        held = hand(units, SIZES.degeneration1.resistance, junctions, 0.0)
        moving = hand(units, SIZES.degeneration1.resistance, junctions, args.miller)
    except (spice.SimulationError, HandError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("one unit: " + ", ".join(f"{name} {value:.4g}" for name, value in junctions.items()))
    print(f"collector node held: {held * 1e15:.1f} fF a side")
    print(f"collector node moving by {args.miller:g} of the base: {moving * 1e15:.1f} fF a side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
