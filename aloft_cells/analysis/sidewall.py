# ------------------------------------------------------------------
# sidewall.py   coupling of two nets by hand from the drawn metal
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import kit
from ..driver.schematic import ROOT
from ..rules import centroid
from ..rules.ring_and_dummy import RuleError, read
from . import coupling

COMMAND = "python -m aloft_cells.analysis.sidewall"
TECH = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")
METALS = (2, 3)             # the signal tracks and stubs of the primitives
HALO = 5.0                  # um, facing edges further apart are left out
TOLERANCE = 1.5             # hand over extracted, either way

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandError(ValueError):
    pass


# ------------------------------------------------------------------
# Magic's capacitance rules
# ------------------------------------------------------------------

def rules(text):
    """{'sidewall': {m: (aF/um, offset um)}, 'overlap': aF/um2, 'over': aF/um, 'under': aF/um} from the extract tech.

    'overlap' is Metal3 over Metal2, 'over' the fringe from a Metal3 edge
    down onto Metal2 and 'under' that from a Metal2 edge up onto Metal3.
    """
    found = {"sidewall": {}}
    for metal in METALS:
        match = re.search(rf"^\s*defaultsidewall\s+allm{metal}\s+metal{metal}\s+({NUMBER})\s+({NUMBER})\s*$", text, re.M)
        if match is None:
            raise HandError(f"no metal{metal} sidewall rule in the extract tech")
        found["sidewall"][metal] = (float(match[1]), float(match[2]))
    for key, pattern in (("overlap", r"defaultoverlap\s+allm3\s+metal3\s+allm2\s+metal2"),
                         ("over", r"defaultsideoverlap\s+allm3\s+metal3\s+allm2\s+metal2"),
                         ("under", r"defaultsideoverlap\s+allm2\s+metal2\s+allm3\s+metal3")):
        match = re.search(rf"^\s*{pattern}\s+({NUMBER})\s*$", text, re.M)
        if match is None:
            raise HandError(f"no metal3 to metal2 {key} rule in the extract tech")
        found[key] = float(match[1])
    return found


# ------------------------------------------------------------------
# Hand value
# ------------------------------------------------------------------

def sidewall(first, second, coefficient, offset):
    """aF between facing edges of two regions (nm), each facing run over its spacing."""
    total = 0.0
    pairs = first.separation_check(second, int(HALO * 1000), False, db.Metrics.Projection)
    for pair in pairs.each():
        length = min(pair.first.length(), pair.second.length()) / 1000
        spacing = pair.distance() / 1000
        if spacing + offset <= 0:
            raise HandError(f"two edges {spacing} um apart are under the rule's offset")
        total += coefficient * length / (spacing + offset)
    return total


def crossing(upper, lower, found):
    """aF where a Metal3 region crosses a Metal2 region: the overlap and the fringe of both sets of edges."""
    overlap = (upper & lower).area() / 1e6
    over = (upper.edges() & lower).length() / 1000
    under = (lower.edges() & upper).length() / 1000
    return found["overlap"] * overlap + found["over"] * over + found["under"] * under


def hand(shapes, first, second, found):
    """fF between two nets, from {(net, metal): region}."""
    total = 0.0
    for metal in METALS:
        coefficient, offset = found["sidewall"][metal]
        total += sidewall(shapes[first, metal], shapes[second, metal], coefficient, offset)
    total += crossing(shapes[first, 3], shapes[second, 2], found)
    total += crossing(shapes[second, 3], shapes[first, 2], found)
    return total / 1000


def net_shapes(path, nets):
    """{(net, metal): merged region in nm} of labelled nets in the top cell of a GDS file."""
    layout = read(path)
    traced = centroid.Traced(layout.top_cell(), "emitter")
    shapes = {}
    for net in nets:
        labels = traced.labels(net)
        if not labels:
            raise HandError(f"{path} has no label {net}")
        metal, point = labels[0]
        probed = traced.l2n.probe_net(traced.layers[metal], point)
        if probed is None:
            raise HandError(f"no metal under the label {net} in {path}")
        for number in METALS:
            shapes[net, number] = traced.l2n.shapes_of_net(probed, traced.layers[kit.METALS[number]], True).merged()
    return shapes


def compare(hand_ff, extracted_ff, tolerance=TOLERANCE):
    """The ratio of hand to extracted; fails outside 1/tolerance to tolerance."""
    if not extracted_ff > 0 or not hand_ff > 0:
        raise HandError(f"hand {hand_ff!r} fF or extracted {extracted_ff!r} fF is not positive")
    ratio = hand_ff / extracted_ff
    if not 1 / tolerance <= ratio <= tolerance:
        raise HandError(f"hand {hand_ff:.3f} fF against extracted {extracted_ff:.3f} fF, ratio {ratio:.2f} "
                        f"outside {1 / tolerance:.2f} to {tolerance:.2f}")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("cell", nargs="?", default="rppd_load_pair")
    parser.add_argument("first", nargs="?", default="a2")
    parser.add_argument("second", nargs="?", default="b2")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--netlist", type=Path, help="default build/extracted/CELL.spice")
    args = parser.parse_args(argv)
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
    try:
        found = rules(kit.kit_path(*TECH).read_text())
        value = hand(net_shapes(gds, (args.first, args.second)), args.first, args.second, found)
        if not netlist.is_file():
            raise HandError(f"no {netlist}; run make netlists")
        _, capacitors = coupling.read(netlist.read_text(), args.cell)
        extracted = capacitors.get(frozenset((args.first, args.second)), 0.0) * 1e15
        ratio = compare(value, extracted)
    except (HandError, RuleError, coupling.CouplingError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.first} to {args.second}: hand {value:.3f} fF, extracted {extracted:.3f} fF, ratio {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
