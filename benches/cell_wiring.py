#!/usr/bin/env python3
# ------------------------------------------------------------------
# cell_wiring.py  ac and offset with the HBT cells' own wiring
# ------------------------------------------------------------------
# Run by signoff as a command bench at each corner on the R+C netlist.
# Magic's extraction hangs every unit of the input pair, the quad and
# stage 2 on the node of its net's label and gives no resistance to the
# wiring on the way, inside those cells or out.  This bench ties each
# side's units to that node through the resistance that hbt_wiring works
# out from the GDS, then runs the ac and offset decks on that copy as
# signoff runs them.

import argparse
import os
import re
import sys
import time
from pathlib import Path

# one thread for the wiring solves, as for ngspice
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from aloft_cells.analysis import hbt_wiring, spice  # noqa: E402
from aloft_cells.analysis.gds_wiring import WiringError  # noqa: E402

DECKS = {"ac": ("gain_db", "bw_ghz", "peaking_db"), "offset": ("vos_mv",)}
TIMEOUT = 1200      # s for each deck; the slow_hot sweeps take the longest


ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}'=]+)\s*")
PARAM = re.compile(r"(?i)\s*\.param\s")


def assignments(line):
    """[(name, value)] of a .param line, or None where it does not read as assignments alone."""
    words = line.split(None, 1)
    text, found, position = (words[1] if len(words) > 1 else "").split(";")[0].rstrip(), [], 0
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            return None
        found.append((match[1].lower(), match[2]))
        position = match.end()
    return found


def deck(path, header, netlist):
    """The deck as signoff runs it: its title, the corner's header, the netlist, then the rest of the deck.

    A parameter that the header sets is taken out of the deck's own .param
    lines, where it would win as the later one, and a deck that sets one
    in a way that cannot be taken out is refused.
    """
    lines = path.read_text().splitlines()
    if not lines:
        raise spice.SimulationError(f"{path} is empty")
    given = set()
    for line in header.read_text().splitlines():
        if PARAM.match(line):
            pairs = assignments(line)
            if not pairs:
                raise spice.SimulationError(f"{header}: unreadable '{line.strip()}'")
            given.update(name for name, _ in pairs)

    # a .param line is read with its continuations
    joined = []
    for line in lines[1:]:
        if line.lstrip().startswith("+") and joined and PARAM.match(joined[-1]):
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)

    body = []
    for line in joined:
        named = set(re.findall(r"\w+", line.lower())) & given
        if PARAM.match(line):
            pairs = assignments(line)
            if pairs is None and named:
                raise spice.SimulationError(f"{path}: '{line.strip()}' may set a parameter of the run and cannot be read")
            if pairs is not None:
                kept = [f"{name}={value}" for name, value in pairs if name not in given]
                line = f".param {' '.join(kept)}" if kept else ""
        elif re.match(r"(?i)\s*alterparam\s", line) and named:
            raise spice.SimulationError(f"{path}: '{line.strip()}' changes a parameter of the run")
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="cell_wiring.py")
    parser.add_argument("--rules", choices=("lef", "magic"), default="lef",
                        help="sheet and cut resistances of the technology LEF or of Magic's extract tech")
    parser.add_argument("--reference", choices=hbt_wiring.REFERENCES, default="label",
                        help="each side's resistance on to its net's label, where Magic hangs the units; to where "
                             "the driver's wiring lands on the cell; or to the cell's pin")
    parser.add_argument("--ohm", type=float, help="every stand-in at this value instead, to compare with the plain run")
    parser.add_argument("--plain", action="store_true", help="the netlist as given, its units only counted")
    args = parser.parse_args(argv[1:])
    if args.ohm is not None and not args.ohm > 0:
        print(f"cell_wiring: --ohm {args.ohm} is not a resistance", file=sys.stderr)
        return 2

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"cell_wiring: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")

    started = time.monotonic()
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise WiringError(f"no file {path}")
        # stand-ins
        places = hbt_wiring.placements()
        other = "magic" if args.rules == "lef" else "lef"
        inserted, compared = [], {}
        if not args.plain:
            report = hbt_wiring.driver_report(reference=args.reference)
            inserted = hbt_wiring.stand_ins(report, places, args.rules)
            compared = {item.name: item.ohm for item in hbt_wiring.stand_ins(report, places, other)}
        text, _ = hbt_wiring.rewrite(netlist.read_text(), places, inserted, args.ohm)
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "cells_wiring.spice"
        copy.write_text(text)

        # decks
        found = {}
        for name, wanted in DECKS.items():
            text = deck(ROOT / "benches" / f"{name}.sp", header.resolve(), copy.resolve())
            found.update(spice.measure(text, folder, wanted, f"{name}_wiring", timeout=TIMEOUT))
    except (WiringError, spice.SimulationError, OSError) as error:
        print(f"cell_wiring: {error}", file=sys.stderr)
        return 1

    what = "no stand-ins" if args.plain else f"{args.rules} values to the {args.reference} reference"
    if args.ohm is not None:
        what = f"every stand-in at {args.ohm:g} ohm"
    print(f"* {corner}: {what}, {time.monotonic() - started:.1f} s")
    width = max([len(f"{item.name}_{other}_ohm") for item in inserted] + [10])
    for item in inserted:
        value = item.ohm if args.ohm is None else args.ohm
        print(f"{item.name + '_ohm':{width}s} = {value:.4f}")
        print(f"{item.name + f'_{other}_ohm':{width}s} = {compared[item.name]:.4f}")
    for names in DECKS.values():
        for name in names:
            print(f"{name:{width}s} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
