# ------------------------------------------------------------------
# lvs_kit.py    the kit's own KLayout LVS deck on every library cell
# ------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

MINUTES = 10


class LvsError(RuntimeError):
    """The deck could not give a verdict."""


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    if not path.is_file():
        raise LvsError(f"the kit has no {path}")
    return path


def verdict(lvsdb):
    """(matched, lines) from the deck's cross reference; lines name what differs."""
    import klayout.db as db

    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise LvsError(f"{lvsdb} was not written")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise LvsError(f"{lvsdb} is unreadable: {str(error).splitlines()[0]}") from None
    xref = lvs.xref()
    if xref is None:
        raise LvsError(f"{lvsdb} holds no comparison")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise LvsError(f"{lvsdb} compares no circuit")
    lines, matched = [], True
    for pair in pairs:
        if pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            matched = False
        for device in xref.each_device_pair(pair):
            if device.status() != db.NetlistCrossReference.Match:
                layout, schematic = device.first(), device.second()
                lines.append(f"device {layout.expanded_name() if layout else '-'} / {schematic.expanded_name() if schematic else '-'}")
        for net in xref.each_net_pair(pair):
            if net.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                layout, schematic = net.first(), net.second()
                lines.append(f"net {layout.expanded_name() if layout else '-'} / {schematic.expanded_name() if schematic else '-'}")
    return matched, lines


def run(cell, gds, schematic, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((gds, "layout"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise LvsError(f"{cell}: no {what} {path}")
    command = [sys.executable, str(deck()), f"--layout={gds}", f"--netlist={schematic}",
               f"--run_dir={folder}", f"--topcell={cell}", "--run_mode=deep"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise LvsError(f"{cell}: the deck ran past {MINUTES} minutes") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    outcome = re.search(r"Comparison mode: (PASS|FAIL)", done.stdout + done.stderr)
    if outcome is None:
        raise LvsError(f"{cell}: the deck gave no comparison outcome (exit {done.returncode}); see {folder}/deck.log")
    matched, lines = verdict(folder / f"{Path(gds).stem}.lvsdb")
    if matched != (outcome[1] == "PASS"):
        raise LvsError(f"{cell}: the deck's log says {outcome[1]} but its cross reference disagrees")
    return matched, lines


def listed(pending, cell):
    """The reason of a 'todo:lvs-kit:CELL' row, if the pending list has one."""
    path = Path(pending)
    if not path.is_file():
        raise LvsError(f"no pending list {pending}")
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == f"todo:lvs-kit:{cell}":
            return words[1] if len(words) > 1 else ""
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's KLayout LVS on library cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="schematics/{cell}.spice")
    parser.add_argument("--cell-schematic", action="append", default=[], metavar="CELL=PATH",
                        help="the schematic of one cell, in place of --schematic")
    parser.add_argument("--folder", default="build/lvs-kit/{cell}")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int, default=4, help="decks run at once")
    args = parser.parse_args(argv)
    chosen = {}
    for entry in args.cell_schematic:
        cell, equals, path = entry.partition("=")
        if not (cell and equals and path):
            parser.error(f"--cell-schematic {entry!r} is not CELL=PATH")
        if cell not in args.cells:
            parser.error(f"--cell-schematic names {cell}, which is not among the cells run")
        chosen[cell] = path
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs} is not a count of decks")

    def judge(cell):
        schematic = chosen.get(cell, args.schematic.format(cell=cell))
        try:
            matched, lines = run(cell, args.gds.format(cell=cell), schematic, args.folder.format(cell=cell))
            reason = None if matched else listed(args.pending, cell)
        except LvsError as error:
            return f"ERROR {cell}: {error}", True
        if matched:
            return f"PASS  {cell}: the kit's deck matches layout and schematic", False
        if reason is not None:
            return f"OPEN  {cell}: listed as pending ({reason}); differs in {'; '.join(lines[:5])}", False
        return f"FAIL  {cell}: differs in {'; '.join(lines[:5]) or 'the circuit'}", True

    # each deck is a process of its own, so threads only wait on them
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        verdicts = list(pool.map(judge, args.cells))
    failed = False
    for text, bad in verdicts:
        print(text)
        failed = failed or bad
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
