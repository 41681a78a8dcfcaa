# ------------------------------------------------------------------
# trial.py      trial copy of the driver schematic with wiring load
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .schematic import OUTPUT, ROOT

COMMAND = "python -m aloft_cells.driver.trial"

# Internal signal nodes of the top cell, each of which gets a lumped
# wiring capacitance to vss in the trial copy.
NODES = ("e1p", "e1n", "c1p", "c1n", "o1p", "o1n", "e2p", "e2n", "outp", "outn")


class TrialError(ValueError):
    pass


def block(lines, name):
    """(start, end) line indices of '.subckt name' and its '.ends'."""
    try:
        start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
        end = next(k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"])
    except StopIteration:
        raise TrialError(f"no .subckt {name} ... .ends") from None
    return start, end


def loaded(text, farads, nodes=NODES):
    """The schematic text with one capacitor per node added inside vga_driver."""
    if not farads > 0:
        raise TrialError(f"wiring capacitance {farads!r} is not positive")
    lines = text.splitlines()
    start, end = block(lines, "vga_driver")
    body = " ".join(lines[start + 1:end]).split()
    if missing := [node for node in nodes if node not in body]:
        raise TrialError(f"vga_driver has no node {', '.join(missing)}")
    added = [f"Cwire_{node} {node} vss {farads:g}" for node in nodes]
    return "\n".join(lines[:end] + ["* trial wiring load"] + added + lines[end:]) + "\n"


def spliced(text, netlists):
    """The schematic text with each named subcircuit replaced by its extracted netlist.

    The extracted subcircuit must keep the schematic's name and port order,
    because the top cell connects it by position.
    """
    lines = text.splitlines()
    for name, extracted in netlists.items():
        start, end = block(lines, name)
        found = extracted.splitlines()
        new_start, new_end = block(found, name)
        if found[new_start].split() != lines[start].split():
            raise TrialError(f"extracted {name} has ports '{' '.join(found[new_start].split()[2:])}', "
                             f"the schematic '{' '.join(lines[start].split()[2:])}'")
        lines[start:end + 1] = [f"* {name}: extracted netlist"] + found[new_start:new_end + 1]
    return "\n".join(lines) + "\n"


def write(farads, folder, source=OUTPUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "vga_driver.spice"
    target.write_text(loaded(Path(source).read_text(), farads))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("femtofarads", type=float, help="wiring capacitance per node, fF")
    parser.add_argument("--folder", type=Path, help="default build/trial/NfF")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "trial" / f"{args.femtofarads:g}fF"
    try:
        target = write(args.femtofarads * 1e-15, folder)
    except (TrialError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}; run signoff sim signoff/driver.toml BENCH --schematic -D schematics={folder.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
