# ------------------------------------------------------------------
# balance.py    pair balance and node load of the extracted driver
# ------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .coupling import GROUNDS, NUMBER, CouplingError

COMMAND = "python -m aloft_cells.analysis.balance"
CELL = "vga_driver"
FF = 1e-15

# Magic ties the substrate to vss, and floating nets reach SPICE ground
# through Rfloat lines, so both names count as ground as well.
GROUND_NETS = GROUNDS + ("sub", "0")

PAIRS = (("inp", "inn"), ("e1p", "e1n"), ("c1p", "c1n"), ("o1p", "o1n"),
         ("e2p", "e2n"), ("outp", "outn"), ("bl", "bd"))

# node budget in fF, shared by both sides (doc/vga_driver.rst, 4.4)
BUDGETS = {"c1": 184, "o1": 45, "out": 42, "e1": 495, "e2": 141}

BALANCE_LIMIT = 3.0       # %, reported only

# an R or C line naming one of these is a device, not wiring
DEVICE_MODELS = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}

# the extractor names a net's other pieces NET__label3xt0, NET__label3xn2, or
# after a device node, NET__a_n29100_19177n1
PIECE = re.compile(r"(.+?)__(\S+)")


class BalanceError(CouplingError):
    pass


@dataclass
class Net:
    ground: float = 0.0                            # F, to vss, vdd and the substrate
    coupling: dict = field(default_factory=dict)   # {net: F}
    resistance: float = 0.0                        # ohm, sum of the wiring resistors
    pieces: set = field(default_factory=set)

    @property
    def total(self):
        return self.ground + sum(self.coupling.values())


# ------------------------------------------------------------------
# Reading an R+C netlist
# ------------------------------------------------------------------

def net_of(name):
    found = PIECE.fullmatch(name)
    return found.group(1) if found else name


def body(text, name=CELL):
    """(ports, [(line number, words)]) of one subcircuit, continuation lines joined."""
    ports, statements, inside = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if inside:
                more = [words[0][1:]] + words[1:] if words[0] != "+" else words[1:]
                (statements[-1][1] if statements else ports).extend(more)
            continue
        keyword = words[0].lower()
        if inside:
            if keyword == ".ends":
                return ports, statements
            if keyword == ".subckt":
                break
            statements.append((number, words))
        elif keyword == ".subckt" and words[1:2] == [name]:
            ports, inside = words[2:], True
    if ports is None:
        raise BalanceError(f"no .subckt {name} in the netlist")
    raise BalanceError(f".subckt {name} has no .ends")


def read(text, name=CELL):
    """{net: Net} of the signal nets of a flat R+C subcircuit, with every piece joined to its net."""
    ports, statements = body(text, name)
    nets = {}

    def entry(piece):
        net = net_of(piece)
        found = nets.setdefault(net, Net())
        found.pieces.add(piece)
        return net, found

    for port in ports:
        entry(port)

    for number, words in statements:
        kind = words[0][0].lower()
        if kind not in "rc" or any(word.lower() in DEVICE_MODELS for word in words[3:]):
            continue
        if len(words) != 4 or not re.fullmatch(NUMBER, words[3]) or float(words[3]) < 0:
            what = "resistor" if kind == "r" else "capacitor"
            raise BalanceError(f"line {number}: unreadable {what} '{' '.join(words)}'")
        value = float(words[3])
        (first, one), (second, other) = entry(words[1]), entry(words[2])

        # resistors between two nets are Rfloat ties to ground, not wiring
        if kind == "r":
            if first == second:
                one.resistance += value
            continue

        if first == second:
            continue
        for far, near in ((second, one), (first, other)):
            if far in GROUND_NETS:
                near.ground += value
            else:
                near.coupling[far] = near.coupling.get(far, 0.0) + value

    return {net: found for net, found in nets.items() if net not in GROUND_NETS}


def wired(nets, net, cell=CELL):
    found = nets.get(net)
    if found is None or found.total <= 0:
        raise BalanceError(f"net {net} has no wiring capacitance in {cell}")
    return found


def difference(first, second):
    """|a - b| / max(a, b) in %, 0 when both are 0."""
    larger = max(first, second)
    return 0.0 if larger == 0 else abs(first - second) / larger * 100


def pair_name(first, second):
    if first[:-1] == second[:-1] and {first[-1], second[-1]} == {"p", "n"}:
        return first[:-1]
    return first + second


# ------------------------------------------------------------------
# Pair balance
# ------------------------------------------------------------------

def pair_balance(netlist_text, pairs=PAIRS, cell=CELL):
    """({pair: figures}, worst pair) with each side's total capacitance and wiring resistance.

    A side's total holds its partner once. A pair's figure is the larger of
    the capacitance and resistance differences, in %.
    """
    if not pairs:
        raise BalanceError("no pairs to compare")
    nets = read(netlist_text, cell)
    report = {}
    for first, second in pairs:
        one, other = wired(nets, first, cell), wired(nets, second, cell)
        capacitance = difference(one.total, other.total)
        resistance = difference(one.resistance, other.resistance)
        report[pair_name(first, second)] = {
            "sides": (first, second),
            "capacitance": (one.total, other.total),
            "resistance": (one.resistance, other.resistance),
            "capacitance_pct": capacitance,
            "resistance_pct": resistance,
            "pct": max(capacitance, resistance),
        }
    worst = max(report, key=lambda name: report[name]["pct"])
    return report, worst


# ------------------------------------------------------------------
# Node load against the budget
# ------------------------------------------------------------------

def node_wiring(netlist_text, budget=BUDGETS, cell=CELL):
    """({net: figures}, worst net) of ground + other + 2 x partner against the node budget."""
    if not budget:
        raise BalanceError("no node budget")
    nets = read(netlist_text, cell)
    report = {}
    for node, limit in budget.items():
        if limit <= 0:
            raise BalanceError(f"budget of {node} is {limit} fF")
        first, second = f"{node}p", f"{node}n"
        for net, partner in ((first, second), (second, first)):
            found = wired(nets, net, cell)
            wired(nets, partner, cell)
            coupled = found.coupling.get(partner, 0.0)
            figure = found.total + coupled
            report[net] = {
                "node": node,
                "ground": found.ground,
                "partner": coupled,
                "other": found.total - found.ground - coupled,
                "figure": figure,
                "budget": limit * FF,
                "ratio": figure / (limit * FF),
            }
    worst = max(report, key=lambda net: report[net]["ratio"])
    return report, worst


# ------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------

def lines(netlist_text, cell=CELL, pairs=PAIRS, budget=BUDGETS):
    """Both reports as 'name = value' lines."""
    nodes, worst_node = node_wiring(netlist_text, budget, cell)
    balance, worst_pair = pair_balance(netlist_text, pairs, cell)

    out = []
    for node, limit in budget.items():
        for net in (f"{node}p", f"{node}n"):
            out.append(f"{net}_node_ff = {nodes[net]['figure'] / FF:.2f}")
            out.append(f"{net}_node_ratio = {nodes[net]['ratio']:.3f}")
        out.append(f"{node}_budget_ff = {limit:g}")
    out.append(f"node_worst_ratio = {nodes[worst_node]['ratio']:.3f}")

    for name, figures in balance.items():
        for net, capacitance, resistance in zip(figures["sides"], figures["capacitance"], figures["resistance"]):
            out.append(f"{net}_cap_ff = {capacitance / FF:.2f}")
            out.append(f"{net}_res_ohm = {resistance:.2f}")
        out.append(f"{name}_cap_difference_pct = {figures['capacitance_pct']:.2f}")
        out.append(f"{name}_res_difference_pct = {figures['resistance_pct']:.2f}")
        out.append(f"{name}_difference_pct = {figures['pct']:.2f}")
    out.append(f"balance_limit_pct = {BALANCE_LIMIT:g}")
    out.append(f"balance_worst_pct = {balance[worst_pair]['pct']:.2f}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("netlist", type=Path, help="flat R+C extracted netlist")
    parser.add_argument("--cell", default=CELL, help="subcircuit to read")
    args = parser.parse_args(argv)
    try:
        print("\n".join(lines(args.netlist.read_text(), args.cell)))
    except (BalanceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
