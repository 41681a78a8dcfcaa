# ------------------------------------------------------------------
# coupling.py   wiring capacitance of the driver's signal nets
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from ..driver import cells
from ..driver.schematic import ROOT, top
from ..driver.sizes import SIZES, Sizes

COMMAND = "python -m aloft_cells.analysis.coupling"
FOLDER = ROOT / "build" / "extracted"

GROUNDS = ("vss", "vdd")

# the partner of each signal port, by primitive
PARTNERS = {
    "hbt_pair_abba": {"c1": "c2", "b1": "b2", "e1": "e2"},
    "hbt_steering_quad": {"cp": "cn", "bl": "bd", "ep": "en"},
    "rppd_load_pair": {"a1": "b1", "a2": "b2"},
    "cmim_array": {"t1": "t2"},
}

# internal nodes of the driver and their partners, as the node budget names them
NODES = {"e1p": "e1n", "c1p": "c1n", "o1p": "o1n", "e2p": "e2n", "outp": "outn"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CouplingError(ValueError):
    pass


# ------------------------------------------------------------------
# Reading an extracted netlist
# ------------------------------------------------------------------

def read(text, name):
    """(ports, {frozenset(a, b): farads}) of the wiring capacitors of one flat subcircuit."""
    ports, found, inside = None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", name]:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            inside = False
            break
        if words[0][0] in "cC":
            if len(words) != 4 or not re.fullmatch(NUMBER, words[3]):
                raise CouplingError(f"line {number}: unreadable capacitor '{line.strip()}'")
            key = frozenset(words[1:3])
            if len(key) == 1:
                continue
            found[key] = found.get(key, 0.0) + float(words[3])
    if ports is None:
        raise CouplingError(f"no .subckt {name} in the netlist")
    if inside:
        raise CouplingError(f".subckt {name} has no .ends")
    return ports, found


def net_figures(capacitors, net, partner):
    """{'ground', 'partner', 'other', 'node'} in F for one net; 'other' is every coupling to a third net."""
    ground = partner_c = other = 0.0
    for pair, value in capacitors.items():
        if net not in pair:
            continue
        (far,) = pair - {net}
        if far in GROUNDS:
            ground += value
        elif far == partner:
            partner_c += value
        else:
            other += value
    # a coupling to a quiet or a same-side net loads the node as much as one to ground
    return {"ground": ground, "partner": partner_c, "other": other, "node": ground + other + 2 * partner_c}


def cell_report(text, name, generator):
    """{port: figures} for every signal port of an extracted primitive that has a partner."""
    ports, capacitors = read(text, name)
    partners = PARTNERS.get(generator)
    if partners is None:
        raise CouplingError(f"no partner table for {generator}")
    report = {}
    for net, partner in partners.items():
        for first, second in ((net, partner), (partner, net)):
            if first not in ports:
                raise CouplingError(f"{name} has no port {first}")
            report[first] = net_figures(capacitors, first, second)
    return report


# ------------------------------------------------------------------
# Driver nodes
# ------------------------------------------------------------------

def connections(s: Sizes = SIZES):
    """{instance: (cell, [driver nets in port order])} of the signal-path instances."""
    found = {}
    for line in top(s):
        words = line.split()
        if words and words[0] in cells.SIGNAL_PATH:
            found[words[0]] = (words[-1], words[1:-1])
    if missing := [name for name in cells.SIGNAL_PATH if name not in found]:
        raise CouplingError(f"the top cell has no {', '.join(missing)}")
    return found


def node_report(reports, ports, s: Sizes = SIZES, wiring=0.0):
    """{node: figures} of the driver's internal nodes, summed over the primitives on them.

    reports holds {cell: {port: figures}} and ports {cell: port names}.
    'wiring' farads to ground are added to every node for the top level.
    """
    nodes = {}
    for instance, (cell, nets) in connections(s).items():
        if cell not in reports:
            raise CouplingError(f"no extracted report of {cell}")
        names = ports[cell]
        if len(names) != len(nets):
            raise CouplingError(f"{cell} has {len(names)} ports, {instance} connects {len(nets)}")
        for port, net in zip(names, nets):
            if port not in reports[cell]:
                continue
            total = nodes.setdefault(net, {"ground": wiring, "partner": 0.0, "other": 0.0, "parts": []})
            figures = reports[cell][port]
            for key in ("ground", "partner", "other"):
                total[key] += figures[key]
            total["parts"].append(f"{instance}.{port}")
    result = {}
    for first, second in NODES.items():
        for node in (first, second):
            if node not in nodes:
                raise CouplingError(f"no primitive reported node {node}")
            total = nodes[node]
            result[node] = dict(total, node=total["ground"] + total["other"] + 2 * total["partner"])
    return result


def extracted_reports(folder=FOLDER, s: Sizes = SIZES):
    reports, ports = {}, {}
    for instance in cells.SIGNAL_PATH:
        name, generator, _ = cells.cells(s)[instance]
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CouplingError(f"no {path}; run signoff extract {cells.CONFIG}")
        text = path.read_text()
        ports[name] = read(text, name)[0]
        reports[name] = cell_report(text, name, generator)
    return reports, ports


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def femto(value):
    return f"{value * 1e15:7.1f}"


def lines(reports, nodes):
    out = ["cell                      port   ground  partner   other    node  (fF)"]
    for cell, report in reports.items():
        for port, f in report.items():
            out.append(f"{cell:25s} {port:5s} {femto(f['ground'])}  {femto(f['partner'])} {femto(f['other'])} {femto(f['node'])}")
    out += ["", "node   ground  partner   other    node  (fF)  primitives"]
    for node, f in nodes.items():
        out.append(f"{node:5s} {femto(f['ground'])}  {femto(f['partner'])} {femto(f['other'])} {femto(f['node'])}"
                   f"        {' '.join(f['parts'])}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--folder", type=Path, default=FOLDER, help="extracted netlists, CELL.spice")
    parser.add_argument("--wiring", type=float, default=0.0, help="top-level fF to ground added to every node")
    args = parser.parse_args(argv)
    try:
        reports, ports = extracted_reports(args.folder)
        nodes = node_report(reports, ports, wiring=args.wiring * 1e-15)
    except (CouplingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(reports, nodes)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
