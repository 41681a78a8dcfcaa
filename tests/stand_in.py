# ------------------------------------------------------------------
# stand_in.py   behavioural vga_driver for the deck tests
# ------------------------------------------------------------------

import re

PORTS = "inp inn outp outn vctrl iref vdd vss"


def driver(differential, nodes=()):
    """A vga_driver whose differential output is the given B-source expression of v(inp,inn).

    Each output sits 0.3 V below vdd plus or minus half of it, iref sees
    10 kohm, and every named inner node has 1 kohm to vss so that a deck's
    start values find it.
    """
    lines = [f".subckt vga_driver {PORTS}",
             f"bp outp vss v = {{vdd-0.3}} + 0.5*({differential})",
             f"bn outn vss v = {{vdd-0.3}} - 0.5*({differential})",
             "rref iref vss 10k",
             "rctl vctrl vss 1meg"]
    lines += [f"rn{number} {node} vss 1k" for number, node in enumerate(sorted(set(nodes)))]
    return "\n".join(lines + [".ends vga_driver"]) + "\n"


def inner_nodes(deck):
    """The nodes of xdut and xsrc that a deck names, as in v(xdut.t1)."""
    return re.findall(r"(?i)v\(x(?:dut|src)\.(\w+)\)", deck)


def assemble(deck, cell, parameters):
    """The deck with the given .param lines and the cell just after its title line."""
    title, rest = deck.split("\n", 1)
    given = [f".param {name}={value}" for name, value in parameters.items()]
    return "\n".join([title, *given, cell, rest])
