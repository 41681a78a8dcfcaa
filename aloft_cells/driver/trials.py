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

from . import schematic, trial
from .sizes import SIZES, Pair

COMMAND = "python -m aloft_cells.driver.trials"
WORK = schematic.ROOT / "build" / "trial"
TABLE = schematic.ROOT / "doc" / "driver_trials.rst"
WIRING = 40e-15
SAMPLES = 40

# Each trial changes the size table; the last one is the committed sizing.
TRIALS = {
    "plan":        ("the plan's starting point: Nx = 2 quad, 12 stage-2 units, RC2 = 100 ohm",
                    dict(quad_nx=2, stage2_pair=Pair(12, 1, 2), load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "quad4":       ("Nx = 4 quad, 12 stage-2 units, RC2 = 100 ohm",
                    dict(quad_nx=4, stage2_pair=Pair(12, 1, 2), load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "quad4_8":     ("Nx = 4 quad, 8 stage-2 units, RC2 = 100 ohm",
                    dict(quad_nx=4, stage2_pair=Pair(8, 1, 4), load2=dataclasses.replace(SIZES.load2, resistance=100.0))),
    "committed":   ("the committed sizes (Nx = 4 quad, 8 stage-2 units, RC2 = 120 ohm)", {}),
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


def simulate(name, changes, work=WORK, samples=SAMPLES):
    folder = Path(work) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vga_driver.plain.spice").write_text(schematic.text(sized(changes)))
    trial.write(WIRING, folder, folder / "vga_driver.plain.spice")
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


def table(rows):
    lines = [".. " + "-" * 66, ".. driver_trials.rst   sizing trials of vga_driver, generated", ".. " + "-" * 66, "",
             f".. Generated by '{COMMAND}'; rerun it instead of editing this file.", "",
             "=" * 27, "Sizing trials of vga_driver", "=" * 27, "",
             f"Each trial below changes the size table of the driver and is run on a copy of the schematic with "
             f"{WIRING * 1e15:g} fF of wiring on each internal signal node, at the three corners, with {SAMPLES} offset "
             "samples at ``tt`` and at ``slow_hot``. The offset columns give the sample sigma.", "",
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
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("names", nargs="*", help=f"trials to run; default all: {', '.join(TRIALS)}")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--table", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    unknown = [name for name in args.names if name not in TRIALS]
    if unknown:
        parser.error(f"no trial {', '.join(unknown)}")
    rows = {}
    for name in args.names or TRIALS:
        about, changes = TRIALS[name]
        try:
            rows[name] = (about, summary(simulate(name, changes, samples=args.samples)))
        except TrialError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {json.dumps(rows[name][1])}", flush=True)
    if not args.names:
        args.table.write_text(table(rows))
        print(f"wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
