# ------------------------------------------------------------------
# trials.py     sizing trials of vga_driver on the loaded schematic
# ------------------------------------------------------------------

import argparse
import dataclasses
import json
import re
import subprocess
import sys
from pathlib import Path

from . import cells, schematic, trial
from .sizes import SIZES, Pair, Resistors

COMMAND = "python -m aloft_cells.driver.trials"
WORK = schematic.ROOT / "build" / "trial"
TABLE = schematic.ROOT / "doc" / "driver_trials.rst"
EXTRACTED_TABLE = schematic.ROOT / "doc" / "driver_trials_extracted.rst"
WIRING = 40e-15
SAMPLES = 40

# With the signal-path primitives extracted, the wiring stands for the top level alone.
EXTRACTED_WIRING = 20e-15


# Each trial changes the size table; the last one is the committed sizing.
# The others are held at the sizes they were run with before the extracted
# trials moved stage 1 and stage 2.
BEFORE = dict(input_pair=Pair(96, 1, 12), stage2_pair=Pair(8, 1, 4, "c"),
              degeneration1=Resistors(12.0, 8.0, 4), load1=Resistors(150.0, 2.6, 4))
TRIALS = {
    "plan":        ("the plan's starting point: Nx = 2 quad, 12 stage-2 units, RC2 = 100 ohm",
                    dict(BEFORE, quad_nx=2, stage2_pair=Pair(12, 1, 2),
                         load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "quad4":       ("Nx = 4 quad, 12 stage-2 units, RC2 = 100 ohm",
                    dict(BEFORE, quad_nx=4, stage2_pair=Pair(12, 1, 2),
                         load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "quad4_8":     ("Nx = 4 quad, 8 stage-2 units, RC2 = 100 ohm",
                    dict(BEFORE, quad_nx=4, load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "rc2_120":     ("RC2 = 120 ohm: the sizes before the extracted trials", BEFORE),
    "committed":   ("the committed sizes: 6 stage-2 units, RE1 = 4 ohm, RC1 = 130 ohm", {}),
}

# Trials on the signal-path primitives extracted at their sizes, with the
# track plan of mirrored rows; the last one is the committed sizing.
EXTRACTED_TRIALS = {
    "tracks":      ("the sizes before these trials: 96 input units a side in 12 rows, 8 stage-2 units in 4 rows, "
                    "RE1 = 12 ohm, RC1 = 150 ohm", BEFORE),
    "stage2_rows": ("as tracks, with the 8 stage-2 units in 2 rows", dict(BEFORE, stage2_pair=Pair(8, 1, 2, "c"))),
    "stage2_6":    ("as tracks, with 6 stage-2 units in one row", dict(BEFORE, stage2_pair=SIZES.stage2_pair)),
    "input80":     ("as stage2_6, with 80 input units a side in 8 rows",
                    dict(BEFORE, stage2_pair=SIZES.stage2_pair, input_pair=Pair(80, 1, 8))),
    "stage1_gain": ("as stage2_6, with RE1 = 6 ohm and RC1 = 130 ohm",
                    dict(input_pair=BEFORE["input_pair"], degeneration1=Resistors(6.0, 8.0, 8))),
    "committed":   ("the committed sizes: as stage2_6, with RE1 = 4 ohm and RC1 = 130 ohm", {}),
}


class TrialError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Reading signoff sim
# ------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def nominal(text):
    """{(bench, corner): {figure: value}} from 'bench corner: a=1, b=2' lines."""
    found = {}
    for match in re.finditer(r"^(\w+) (\w+): (.+)$", text, flags=re.M):
        if match[2] == "mismatch" or "=" not in match[3]:
            continue
        figures = {}
        for item in match[3].split(", "):
            name, _, value = item.partition("=")
            if not re.fullmatch(NUMBER, value.strip()):
                raise TrialError(f"unreadable figure '{item}' in '{match[0]}'")
            figures[name.strip()] = float(value)
        found[(match[1], match[2])] = figures
    return found


def spreads(text):
    """{(bench, corner, figure): (low, high, sigma)} from 'bench corner mismatch: f=a..b(sigma s)' lines."""
    found = {}
    pattern = rf"(\w+)=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)"
    for match in re.finditer(r"^(\w+) (\w+) mismatch: (.+)$", text, flags=re.M):
        items = re.findall(pattern, match[3])
        if not items:
            raise TrialError(f"unreadable spread line '{match[0]}'")
        for name, low, high, sigma in items:
            found[(match[1], match[2], name)] = (float(low), float(high), float(sigma))
    return found


def worst(values, largest=True):
    """The largest (or least) of corner-keyed values, with its corner."""
    if not values:
        raise TrialError("nothing to choose from")
    corner = (max if largest else min)(values, key=lambda key: (values[key], key))
    return values[corner], corner


# ------------------------------------------------------------------
# Running
# ------------------------------------------------------------------

def sized(changes):
    return dataclasses.replace(SIZES, **changes)


def extracted(folder, sizes):
    """{cell: extracted netlist text} of the signal-path primitives drawn at these sizes."""
    gds = folder / "gds"
    if cells.build(gds, sizes) != 0:
        raise TrialError(f"the driver cells of {folder.name} were not all drawn")
    names = [cells.cells(sizes)[instance][0] for instance in cells.SIGNAL_PATH]
    root = schematic.ROOT
    command = ["signoff", "extract", cells.CONFIG, "-D", f"cells={gds.relative_to(root)}",
               "-D", f"schematics={(folder / 'plain').relative_to(root)}",
               "--to", str((folder / "extracted").relative_to(root)), "--out", str((folder / "extract").relative_to(root))]
    done = subprocess.run(command + names, cwd=root, capture_output=True, text=True)
    (folder / "extract.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise TrialError(f"signoff extract failed for {folder.name}; see {folder / 'extract.txt'}")
    found = {}
    for name in names:
        path = folder / "extracted" / f"{name}.spice"
        if not path.is_file():
            raise TrialError(f"signoff extract wrote no {path}")
        found[name] = path.read_text()
    return found


def simulate(name, changes, work=WORK, samples=SAMPLES, extract=False):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    sizes = sized(changes)
    plain = folder / "plain" / "vga_driver.spice"
    plain.parent.mkdir(exist_ok=True)
    plain.write_text(schematic.text(sizes))
    if extract:
        spliced = folder / "vga_driver.spliced.spice"
        spliced.write_text(trial.spliced(plain.read_text(), extracted(folder, sizes)))
        trial.write(EXTRACTED_WIRING, folder, spliced)
    else:
        trial.write(WIRING, folder, plain)
    relative = folder.relative_to(schematic.ROOT)
    base = ["signoff", "sim", "signoff/driver.toml", "--schematic", "-D", f"schematics={relative}"]
    texts = []
    for benches, extra in ((["ac", "gain_control", "dc", "vce"], ["--samples", "0"]), (["offset"], ["--samples", str(samples)])):
        done = subprocess.run(base + benches + extra + ["--out", str(relative / "run")], cwd=schematic.ROOT,
                              capture_output=True, text=True)
        # A missed row ends signoff sim with 1 as well, so the figures decide:
        # summary() fails on any figure that did not come back.
        texts.append(done.stdout + done.stderr)
    text = "\n".join(texts)
    (folder / "sim.txt").write_text(text)
    return text


def summary(text):
    found, spread = nominal(text), spreads(text)

    def figure(bench, corner, name):
        try:
            return found[(bench, corner)][name]
        except KeyError:
            raise TrialError(f"no {bench}.{name} at {corner}") from None

    def sigma(corner):
        try:
            return spread[("offset", corner, "vos_mv")][2]
        except KeyError:
            raise TrialError(f"no offset samples at {corner}") from None

    corners = ("tt", "slow_hot", "fast_cold")
    return {
        "gain_tt": figure("ac", "tt", "gain_db"), "gain_hot": figure("ac", "slow_hot", "gain_db"),
        "bw_tt": figure("ac", "tt", "bw_ghz"), "bw_hot": figure("ac", "slow_hot", "bw_ghz"),
        "peaking": worst({c: figure("ac", c, "peaking_db") for c in corners}),
        "bw_src_hot": figure("ac", "slow_hot", "bw_src_ghz"),
        "offset_tt": sigma("tt"), "offset_hot": sigma("slow_hot"),
        "range": worst({c: figure("gain_control", c, "range_db") for c in corners}, largest=False),
        "current": worst({c: figure("dc", c, "idd_ma") for c in corners}),
        "vce": worst({c: max(figure("vce", c, "dc_max_v"), figure("vce", c, "tran_max_v")) for c in corners}),
    }


def table(rows, extracted=False):
    if extracted:
        name, title = EXTRACTED_TABLE.name, "Sizing trials of vga_driver with extracted primitives"
        intro = ("Each trial below draws the signal-path primitives of the driver at the trial's sizes, extracts them "
                 f"with ``signoff extract {cells.CONFIG}`` (capacitance only) and puts each extracted netlist in place "
                 f"of its subcircuit in a copy of the schematic, with {EXTRACTED_WIRING * 1e15:g} fF of top-level "
                 "wiring on each internal signal node. It is run at the three corners, with "
                 f"{SAMPLES} offset samples at ``tt`` and at ``slow_hot``. The offset columns give the sample sigma.")
    else:
        name, title = TABLE.name, "Sizing trials of vga_driver"
        intro = ("Each trial below changes the size table of the driver and is run on a copy of the schematic with "
                 f"{WIRING * 1e15:g} fF of wiring on each internal signal node, at the three corners, with {SAMPLES} "
                 "offset samples at ``tt`` and at ``slow_hot``. The offset columns give the sample sigma.")
    flag = " --extracted" if extracted else ""
    # the extracted table is a section of the schematic one, which includes it
    heading = [title, "-" * len(title)] if extracted else ["=" * len(title), title, "=" * len(title)]
    lines = [".. " + "-" * 66, f".. {name} sizing trials of vga_driver, generated", ".. " + "-" * 66, "",
             f".. Generated by '{COMMAND}{flag}'; rerun it instead of editing this file.", "",
             *heading, "", intro, "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Trial", "     - Gain ``tt`` / ``slow_hot``", "     - Bandwidth ``tt`` / ``slow_hot``",
             "     - Worst peaking", "     - 100 Ω source, ``slow_hot``", "     - Offset σ ``tt`` / ``slow_hot``",
             "     - Least range", "     - Largest current", "     - Worst VCE"]
    for name, (about, figures) in rows.items():
        f = figures
        lines += [f"   * - ``{name}``: {about}",
                  f"     - {f['gain_tt']:.2f} / {f['gain_hot']:.2f} dB",
                  f"     - {f['bw_tt']:.2f} / {f['bw_hot']:.2f} GHz",
                  f"     - {f['peaking'][0]:.2f} dB (``{f['peaking'][1]}``)",
                  f"     - {f['bw_src_hot']:.2f} GHz",
                  f"     - {f['offset_tt']:.3f} / {f['offset_hot']:.3f} mV",
                  f"     - {f['range'][0]:.1f} dB (``{f['range'][1]}``)",
                  f"     - {f['current'][0]:.2f} mA (``{f['current'][1]}``)",
                  f"     - {f['vce'][0]:.3f} V (``{f['vce'][1]}``)"]
    if not extracted:
        lines += ["", f".. include:: {EXTRACTED_TABLE.name}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("names", nargs="*", help="trials to run; default all of the set")
    parser.add_argument("--extracted", action="store_true",
                        help=f"the extracted set ({', '.join(EXTRACTED_TRIALS)}) instead of ({', '.join(TRIALS)})")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--table", type=Path, help=f"default {TABLE.name}, or {EXTRACTED_TABLE.name} with --extracted")
    args = parser.parse_args(argv)
    chosen = EXTRACTED_TRIALS if args.extracted else TRIALS
    unknown = [name for name in args.names if name not in chosen]
    if unknown:
        parser.error(f"no trial {', '.join(unknown)}")
    rows = {}
    work = WORK / "extracted" if args.extracted else WORK
    for name in args.names or chosen:
        about, changes = chosen[name]
        try:
            rows[name] = (about, summary(simulate(name, changes, work, args.samples, args.extracted)))
        except TrialError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {json.dumps(rows[name][1])}", flush=True)
    if not args.names:
        target = args.table or (EXTRACTED_TABLE if args.extracted else TABLE)
        target.write_text(table(rows, args.extracted))
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
