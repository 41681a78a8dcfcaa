# ------------------------------------------------------------------
# net_capacitance.py   hand check of one extracted net capacitance
# ------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import balance, gds_wiring
from .gds_wiring import WiringError

COMMAND = "python -m aloft_cells.analysis.net_capacitance"
FF = 1e-15
PF_TO_FF = 1e3

LIMITS = (0.5, 2.0)   # hand over extracted, both ends pass


class CapacitanceError(WiringError):
    pass


@dataclass(frozen=True)
class Sheet:
    area: float   # pF/um^2
    edge: float   # pF/um


@dataclass(frozen=True)
class LayerPart:
    layer: str
    area: float       # um^2
    perimeter: float  # um
    ff: float


@dataclass
class Figures:
    net: str
    hand: float            # fF
    extracted: float       # fF
    ground: float          # fF, of the extracted figure
    parts: list

    @property
    def ratio(self):
        # the LEF's area and edge values are to the substrate, so they stand beside the ground part
        return self.hand / self.ground

    @property
    def passed(self):
        return within(self.ratio)


def within(ratio, limits=LIMITS):
    return limits[0] <= ratio <= limits[1]


# ------------------------------------------------------------------
# Sheet values from the technology LEF
# ------------------------------------------------------------------

def sheets(lef=None):
    """{metal: Sheet} of every metal of the wiring graph."""
    path = gds_wiring.lef_path(lef)
    if not path.is_file():
        raise CapacitanceError(f"no technology LEF at {path}")
    blocks = gds_wiring.layer_statements(path.read_text())
    found = {}
    for name in gds_wiring.METALS:
        if name not in blocks:
            raise CapacitanceError(f"the LEF {path.name} has no LAYER {name}")
        found[name] = Sheet(gds_wiring.layer_value(name, blocks[name], ("CAPACITANCE", "CPERSQDIST")),
                            gds_wiring.layer_value(name, blocks[name], ("EDGECAPACITANCE",)))
    return found


# ------------------------------------------------------------------
# Hand figure from the top-level boxes
# ------------------------------------------------------------------

def hand(gds, net, lef=None):
    """(top cell, fF, [LayerPart]) of the top-level boxes of every net labelled 'net'.

    The boxes of one metal are merged first, so a pad drawn over a wire
    counts its area and edge once.
    """
    values = sheets(lef)
    layout, _ = gds_wiring.load(gds)
    wiring = gds_wiring.read(gds)
    nets = [found for found in wiring.nets if found.name == net]
    if not nets:
        raise CapacitanceError(f"{wiring.top} has no top-level net labelled {net}")

    regions = {}
    for found in nets:
        for box in found.boxes:
            regions.setdefault(box.layer, db.Region()).insert(box.shape)
    if not regions:
        raise CapacitanceError(f"{wiring.top}: net {net} has no top-level metal")

    parts = []
    for layer in gds_wiring.METALS:
        if layer not in regions:
            continue
        merged = regions[layer].merged()
        area = merged.area() * layout.dbu ** 2
        perimeter = merged.perimeter() * layout.dbu
        sheet = values[layer]
        parts.append(LayerPart(layer, area, perimeter, (sheet.area * area + sheet.edge * perimeter) * PF_TO_FF))
    return wiring.top, sum(part.ff for part in parts), parts


# ------------------------------------------------------------------
# Extracted figure
# ------------------------------------------------------------------

def extracted(netlist, net, cell=balance.CELL):
    """(total fF, ground fF) of a net of an R+C netlist, every piece joined, ground and coupling together."""
    path = Path(netlist)
    if not path.is_file():
        raise CapacitanceError(f"no extracted netlist at {path}")
    try:
        nets = balance.read(path.read_text(), cell)
        found = balance.wired(nets, net, cell)
    except balance.BalanceError as error:
        raise CapacitanceError(f"{path.name}: {error}") from None
    return found.total / FF, found.ground / FF


def check(gds, netlist, net, lef=None):
    top, hand_ff, parts = hand(gds, net, lef)
    total, ground = extracted(netlist, net, top)
    return Figures(net, hand_ff, total, ground, parts)


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def lines(figures):
    out = [f"hand_ff = {figures.hand:.3f}",
           f"ground_ff = {figures.ground:.3f}",
           f"extracted_ff = {figures.extracted:.3f}",
           f"ratio = {figures.ratio:.4f}",
           "",
           f"net {figures.net}: extracted ground {figures.ground:.3f} fF, "
           f"coupling {figures.extracted - figures.ground:.3f} fF",
           f"{'layer':12s} {'um2':>10s} {'um':>10s} {'fF':>9s}"]
    out += [f"{part.layer:12s} {part.area:10.3f} {part.perimeter:10.3f} {part.ff:9.3f}" for part in figures.parts]
    if not figures.passed:
        out += ["", f"ratio {figures.ratio:.4f} lies outside {LIMITS[0]:g} to {LIMITS[1]:g}"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path, help="R+C extracted netlist of the GDS's top cell")
    parser.add_argument("net", help="top-level label of the net")
    parser.add_argument("--lef", type=Path, help="technology LEF, the kit's by default")
    args = parser.parse_args(argv)
    try:
        figures = check(args.gds, args.netlist, args.net, args.lef)
    except (WiringError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(figures)))
    return 0 if figures.passed else 1


if __name__ == "__main__":
    sys.exit(main())
