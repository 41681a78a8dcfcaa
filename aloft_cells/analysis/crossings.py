# ------------------------------------------------------------------
# crossings.py  the corner crossings of the driver and primitives
# ------------------------------------------------------------------

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from ..driver.trials import TrialError, nominal
from .spice import ROOT, sim_fault

COMMAND = "python -m aloft_cells.analysis.crossings"
CROSSINGS = ("slow_cold", "fast_hot_low", "passive_slow", "passive_fast")
WORK = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "corner_crossings.rst"

ABOUT = {
    "slow_cold": "ss, wcs, 2.97 V, −40 °C",
    "fast_hot_low": "ff, bcs, 2.97 V, 125 °C",
    "passive_slow": "rppd and MIM wcs, HBT bcs, MOS ff, 3.3 V, 27 °C",
    "passive_fast": "rppd and MIM bcs, HBT wcs, MOS ss, 3.3 V, 27 °C",
}

# netlist: (heading, what values.csv prints in its netlist column)
NETLISTS = {
    "c": ("C extraction", "layout"),
    "rc": ("R+C extraction", "layout"),
    "schematic": ("Schematic", "schematic"),
}

DRIVER_BENCHES = ("ac", "gain_control", "gain_law", "gain_supply", "dc", "vce")
DRIVER_ROWS = ("gain_max", "bandwidth", "peaking", "gain_range", "gain_monotonic", "gain_supply", "supply_current",
               "control_current", "vce_dc", "vce_transient")
AC_ROWS = ("gain_max", "bandwidth", "peaking")
PRIMITIVE_ROWS = ("mirror_ratio", "pair_vbe_mismatch")
CONFIGS = ("driver.limits.toml", "driver.toml", "primitives.limits.toml", "primitives.toml")


class Run(NamedTuple):
    label: str
    config: str
    benches: tuple
    samples: int
    netlist: str
    rows: tuple


RUNS = (Run("driver", "driver", DRIVER_BENCHES, 0, "c", DRIVER_ROWS),
        Run("driver_schematic", "driver", DRIVER_BENCHES, 0, "schematic", DRIVER_ROWS),
        Run("driver_rc", "driver_rc", ("ac",), 0, "rc", AC_ROWS),
        Run("primitives", "primitives", ("mirror", "pair"), 40, "c", PRIMITIVE_ROWS))


class CrossingError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def read_values(path, printed=None):
    """[(row, corner, value, unit)] from a values.csv of signoff sim; a sample's corner is its first word."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no {path}")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise CrossingError(f"{path} has no row, where, value, unit and netlist columns")
        for line in reader:
            try:
                found.append((line["row"], line["where"].replace(",", " ").split()[0], float(line["value"]), line["unit"]))
            except (ValueError, AttributeError, IndexError):
                raise CrossingError(f"unreadable line {line} in {path}") from None
            if printed is not None and line["netlist"] != printed:
                raise CrossingError(f"{line['row']} in {path} ran on the {line['netlist']}, not the {printed}")
    if not found:
        raise CrossingError(f"{path} holds no value")
    return found


def simulate(run, work=WORK, jobs=None):
    out = Path(work) / run.label
    command = ["signoff", "sim", f"signoff/crossings/{run.config}.toml", *run.benches, "--corner", ",".join(CROSSINGS),
               "--samples", str(run.samples), "--out", str(out)]
    if run.netlist == "schematic":
        command.append("--schematic")
    if jobs:
        command += ["-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(work) / f"{run.label}.txt").write_text(done.stdout + done.stderr)
    fault = sim_fault(done.stdout + done.stderr, done.returncode)
    if fault:
        raise CrossingError(f"signoff sim {run.config} on the {NETLISTS[run.netlist][0]}: {fault}; "
                            f"see {Path(work).name}/{run.label}.txt")


def gather(run, work=WORK):
    """(values tagged with the run's netlist, printed text) of a finished run."""
    log = Path(work) / f"{run.label}.txt"
    if not log.is_file():
        raise CrossingError(f"no {log}")
    found = read_values(Path(work) / run.label / "spec" / "values.csv", NETLISTS[run.netlist][1])
    return [(run.netlist, *value) for value in found], log.read_text()


def steering(text):
    """{crossing: (steering at vctrl = 1.2 V, at vctrl = 0 V)} from the printed gain_control figures."""
    figures = nominal(text)
    found = {}
    for name in CROSSINGS:
        control = figures.get(("gain_control", name))
        if control is None or not {"steer_max_mv", "steer_min_mv"} <= set(control):
            raise CrossingError(f"gain_control printed no steering at {name}")
        found[name] = (control["steer_max_mv"], control["steer_min_mv"])
    return found


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                             text=True)
    if done.returncode != 0 or changed.returncode != 0:
        raise CrossingError("git cannot name the commit of this run")
    return done.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


# ------------------------------------------------------------------
# Limits and judgement
# ------------------------------------------------------------------

def expected(runs=RUNS):
    """{netlist: rows} that the runs must give at every crossing."""
    found = {}
    for run in runs:
        found.setdefault(run.netlist, [])
        found[run.netlist] += [row for row in run.rows if row not in found[run.netlist]]
    return found


def limits(folder=ROOT / "signoff", rows=None):
    """{row: (text, least, largest)} read from the specification's rows, so no limit is restated here."""
    rows = rows or [row for run in RUNS for row in run.rows]
    specs = {}
    for name in CONFIGS:
        try:
            table = tomllib.loads((Path(folder) / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {name}: {error}") from None
        specs |= {spec["name"]: spec for spec in table.get("spec", [])}
    found = {}
    for row in rows:
        if row not in specs:
            raise CrossingError(f"no row {row} in {', '.join(CONFIGS)}")
        spec = specs[row]
        low, high, unit = spec.get("min"), spec.get("max"), spec.get("unit", "")
        text = (f"{low:g} to {high:g} {unit}" if low is not None and high is not None
                else f"≥ {low:g} {unit}" if low is not None else f"≤ {high:g} {unit}")
        found[row] = (("σ " + text if spec.get("statistic") == "sigma" else text).strip(), low, high)
    return found


def collect(values, wanted=None, bounds=None):
    """{row: (limit text, {netlist: {crossing: (least, largest, unit, held)}})}; a value missing anywhere fails."""
    wanted = wanted or expected()
    bounds = bounds or limits(rows=[row for rows in wanted.values() for row in rows])
    rows = {}
    for netlist, names in wanted.items():
        for row in names:
            text, low, high = bounds[row]
            found = rows.setdefault(row, (text, {}))[1].setdefault(netlist, {})
            for name in CROSSINGS:
                picked = [(value, unit) for got, got_row, corner, value, unit in values
                          if (got, got_row, corner) == (netlist, row, name)]
                if not picked:
                    raise CrossingError(f"{row} has no value at {name} ({NETLISTS[netlist][0]})")
                least, largest = min(value for value, _ in picked), max(value for value, _ in picked)
                held = (low is None or least >= low) and (high is None or largest <= high)
                found[name] = (least, largest, picked[0][1], held)
    return rows


def worst(found, low, high):
    """The crossing of least margin to the limit among {crossing: (least, largest, unit, held)}."""
    def margin(name):
        least, largest = found[name][:2]
        return min(least - low if low is not None else float("inf"), high - largest if high is not None else float("inf"))
    return min(found, key=margin)


def missed(rows):
    return [f"{row} at {name} ({NETLISTS[netlist][0]})" for row, (_, netlists) in rows.items()
            for netlist, found in netlists.items() for name, (*_, held) in found.items() if not held]


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def figure(value):
    least, largest, unit, held = value
    text = f"{least:.4g} {unit}" if least == largest else f"{least:.4g} to {largest:.4g} {unit}"
    return text.strip() + ("" if held else ", missed")


def table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(f"{cell:<{width}}" for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, body), rule]


def report(rows, turns, made_from):
    driver = [row for row in rows if "schematic" in rows[row][1]]
    primitives = [row for row in rows if row not in driver]
    lines = [".. " + "-" * 66, ".. corner_crossings.rst   the corner crossings, generated", ".. " + "-" * 66, "",
             f".. Generated by '{COMMAND}' from commit {made_from}; rerun it instead of editing this file.", "",
             "=" * 16, "Corner crossings", "=" * 16, "",
             "The crossings combine the corner sections in ways that the three corners of the specification do "
             "not. They are run once outside CI. The driver's benches run on its layout with the C extraction, "
             "as ``signoff/driver.toml`` runs it, and on its schematic; the ``ac`` bench runs also on the R+C "
             "extraction, as ``signoff/driver_rc.toml`` runs it. The primitives run on their extracted layouts "
             "with 40 samples. The schematic with a fixed wiring capacitance on each internal node, which stood "
             "in for the layout before it was drawn, is no longer run: the extracted layout replaces it. The "
             f"figures are from commit {made_from}. The crossings are listed below.", ""]
    lines += table(["Crossing", "Sections, supply and temperature"],
                   [[f"``{name}``", ABOUT[name]] for name in CROSSINGS])

    # driver, a table a crossing
    lines += ["", "Driver", "======", "",
              "The driver's rows at each crossing are listed below, one table a crossing. The R+C extraction runs "
              "the ``ac`` bench alone, so it gives only the first three rows. A value outside the row's limit is "
              "marked as missed.", ""]
    for name in CROSSINGS:
        body = []
        for row in driver:
            text, netlists = rows[row]
            body.append([f"``{row}``", text] + [figure(netlists[netlist][name]) if netlist in netlists else "–"
                                                for netlist in NETLISTS])
        lines += [f"``{name}``", "-" * (len(name) + 4), ""]
        lines += table(["Row", "Limit", *(heading for heading, _ in NETLISTS.values())], body) + [""]

    # primitives
    lines += ["Primitives", "==========", "",
              "The primitives' rows on their extracted layouts are listed below. A range is given for a row "
              "with samples, and a value outside the row's limit is marked as missed.", ""]
    lines += table(["Row", "Limit", *(f"``{name}``" for name in CROSSINGS)],
                   [[f"``{row}``", rows[row][0], *(figure(rows[row][1]["c"][name]) for name in CROSSINGS)]
                    for row in primitives])

    # worst crossing
    bounds = limits(rows=list(rows))
    lines += ["", "Worst crossing", "==============", "",
              "The crossing of least margin to each row's limit is listed below for every netlist that the row "
              "runs on.", ""]
    body = []
    for row, (text, netlists) in rows.items():
        cells = []
        for netlist in NETLISTS:
            if netlist not in netlists:
                cells.append("–")
                continue
            name = worst(netlists[netlist], *bounds[row][1:])
            cells.append(f"``{name}``, {figure(netlists[netlist][name])}")
        body.append([f"``{row}``", text, *cells])
    lines += table(["Row", "Limit", *(heading for heading, _ in NETLISTS.values())], body)

    # steering
    lines += ["", "Gain-control steering", "=====================", "",
              "The steering voltage of the gain-control interface at both ends of ``vctrl`` is listed below.", ""]
    headings = [f"{NETLISTS[netlist][0]}, {end}" for netlist in turns for end in ("1.2 V", "0 V")]
    lines += table(["Crossing", *headings],
                   [[f"``{name}``", *(f"{turns[netlist][name][end]:+.1f} mV" for netlist in turns for end in (0, 1))]
                    for name in CROSSINGS])
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--jobs", type=int, help="simulations at once, passed to signoff sim")
    parser.add_argument("--reuse", action="store_true", help="read the runs of an earlier call instead of simulating")
    args = parser.parse_args(argv)
    values, turns = [], {}
    made = WORK / "commit.txt"
    try:
        if not args.reuse:
            WORK.mkdir(parents=True, exist_ok=True)
            made.unlink(missing_ok=True)
            source = commit()
            for run in RUNS:
                simulate(run, jobs=args.jobs)
            made.write_text(source + "\n")
        if not made.is_file():
            raise CrossingError(f"no {made}: the runs did not finish")
        for run in RUNS:
            found, text = gather(run)
            values += found
            if "gain_control" in run.benches:
                turns[run.netlist] = steering(text)
        rows = collect(values)
        text = report(rows, turns, made.read_text().strip())
    except (CrossingError, TrialError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(text)
    print(f"wrote {REPORT}; missed: {', '.join(missed(rows)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
