#!/usr/bin/env python3
# ------------------------------------------------------------------
# vce.py        largest VCE of every HBT, DC and transient
# ------------------------------------------------------------------
# Run by signoff as a command bench: it reads the netlist under test,
# finds every npn13G2 in it, and writes and runs its own deck.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aloft_cells.analysis import spice  # noqa: E402

TOP = "vga_driver"
DEVICE = "npn13g2"
PORTS = ("inp", "inn", "outp", "outn", "vctrl", "iref", "vdd", "0")
LEVELS = [round(0.1 * step, 1) for step in range(13)]     # vctrl, V
COMMON_MODES = (-1.3, -1.2, -1.1)                        # input common mode from vdd, V
DRIVE = 0.2                                              # V peak on each input, opposite phase
TRANSIENT = ("20p", "8n")                                # step and stop: 400 points
TIMEOUT = 1800
NODESET = ("v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} v(xdut.c1p)={vdd-1.2} "
           "v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def logical_lines(text):
    return spice.logical_lines(text, BenchError)


def subcircuits(text):
    return spice.subcircuits(text, BenchError)


def instance(line):
    """(name, nodes, model) of an X line, or of a Q line in the kit's CDL form."""
    words = [word for word in re.split(r"\s+", line) if word]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise BenchError(f"unreadable instance '{line}'")
    return plain[0], plain[1:-1], plain[-1]


def devices(text, top=TOP, path="xdut", ports=PORTS):
    """[(name, collector node, emitter node)] of every npn13G2 under the top cell, as ngspice names them."""
    found = subcircuits(text)
    if top not in found:
        raise BenchError(f"the netlist holds no .subckt {top}")
    hbts = []

    def walk(cell, prefix, mapping, depth):
        if depth > 20:
            raise BenchError(f"the hierarchy under {top} is deeper than 20 levels")
        formal, lines = found[cell]
        for line in lines:
            if not line.startswith(("x", "q")):
                continue
            name, nodes, model = instance(line)
            if line.startswith("q") and model != DEVICE:
                continue
            here = [mapping.get(node, node if node in ("0", "gnd") else f"{prefix}.{node}") for node in nodes]
            if model == DEVICE:
                if len(here) < 3:
                    raise BenchError(f"npn13G2 {prefix}.{name} has {len(here)} terminals")
                hbts.append((f"{prefix}.{name}", here[0], here[2]))
            elif model in found:
                ports_inner = found[model][0]
                if len(ports_inner) != len(here):
                    raise BenchError(f"{prefix}.{name} gives {len(here)} nodes to {model}, which has {len(ports_inner)} ports")
                walk(model, f"{prefix}.{name}", dict(zip(ports_inner, here)), depth + 1)

    formal = found[top][0]
    if len(formal) != len(ports):
        raise BenchError(f"{top} has {len(formal)} ports, the bench drives {len(ports)}")
    walk(top, path, dict(zip(formal, ports)), 0)
    if not hbts:
        raise BenchError(f"no npn13G2 under {top}")
    return hbts


def pairs(hbts):
    """Unique (collector, emitter) pairs, each with the devices on it."""
    grouped = {}
    for name, collector, emitter in hbts:
        grouped.setdefault((collector, emitter), []).append(name)
    return grouped


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def probe(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def deck(header, netlist, grouped, vdd):
    keys = list(grouped)
    # the default comes first, so that a reference current set in the header wins
    lines = ["* vce: largest collector-emitter voltage of every HBT",
             ".param iref = 100u",
             f".include {header}", f".include {netlist}",
             "vdd   vdd   0     dc {vdd}",
             "iref  0     iref  dc {iref}",
             "vc    vctrl 0     dc 1.2 pwl(0 1.2 2n 1.2 2.1n 0 5n 0 5.1n 1.2 8n 1.2)",
             f"vcm   cm    0     dc {vdd - 1.2:.4f}",
             f"vip   inp   cm    dc 0 sin(0 {DRIVE} 1g)",
             f"vin_  inn   cm    dc 0 sin(0 {-DRIVE} 1g)",
             "xdut  inp   inn   outp  outn  vctrl iref  vdd   0     " + TOP,
             ".nodeset v(iref)=1.1 " + NODESET,
             ".control", "set numdgt=8"]
    # One nested sweep, so every point starts from its neighbour; a fresh
    # operating point for each common mode sometimes fails at tt.
    low, high = min(COMMON_MODES), max(COMMON_MODES)
    lines += [f"let dcrun{k} = vector(2)" for k in range(len(keys))]
    lines.append(f"dc vc {LEVELS[0]:g} {LEVELS[-1]:g} 0.1 vcm {vdd + low:.4f} {vdd + high:.4f} 0.1")
    for k, (collector, emitter) in enumerate(keys):
        lines.append(f"let dcrun{k}[0] = vecmax({probe(collector)} - {probe(emitter)})")
    lines += [f"alter vcm dc = {vdd - 1.2:.4f}", f"tran {TRANSIENT[0]} {TRANSIENT[1]}"]
    for k, (collector, emitter) in enumerate(keys):
        lines.append(f"let tranmax{k} = vecmax({probe(collector)} - {probe(emitter)})")
        lines.append(f"let dcmax{k} = dcrun{k}[0]")
    printed = " ".join(f"dcmax{k} tranmax{k}" for k in range(len(keys)))
    lines += [f"print {printed}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_maxima(text, count):
    """{k: (dc, transient)} from 'dcmaxK = value' and 'tranmaxK = value' lines; every one must be there."""
    values = {}
    for match in re.finditer(r"^\s*(dcmax|tranmax)(\d+)\s*=\s*(\S+)\s*$", text, flags=re.M):
        try:
            number = float(match[3])
        except ValueError:
            raise BenchError(f"unreadable value '{match[0].strip()}'") from None
        if not math.isfinite(number) or number < -1e8:
            raise BenchError(f"no value reached '{match[0].strip()}'")
        values[(match[1], int(match[2]))] = number
    missing = [f"{kind}{k}" for k in range(count) for kind in ("dcmax", "tranmax") if (kind, k) not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing[:4])}")
    return {k: (values[("dcmax", k)], values[("tranmax", k)]) for k in range(count)}


def worst(maxima, grouped, column):
    """(value, collector, emitter, devices) of the largest figure in one column (0 DC, 1 transient)."""
    if not maxima:
        raise BenchError("no maxima to choose from")
    keys = list(grouped)
    k = max(maxima, key=lambda index: (maxima[index][column], -index))
    return maxima[k][column], keys[k][0], keys[k][1], grouped[keys[k]]


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"vce: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    except ValueError:
        print(f"vce: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 2
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"no file {path}")
        grouped = pairs(devices(netlist.read_text()))
        (folder / "vce.sp").write_text(deck(header.resolve(), netlist.resolve(), grouped, vdd))
        done = subprocess.run(["ngspice", "-b", "vce.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
        output = done.stdout + done.stderr
        (folder / "vce.out").write_text(output)
        if done.returncode != 0 or re.search(r"(?im)^\s*error\b", output):
            raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'vce.out'}")
        maxima = read_maxima(output, len(grouped))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"vce: {error}", file=sys.stderr)
        return 1
    for column, label in ((0, "dc"), (1, "tran")):
        value, collector, emitter, names = worst(maxima, grouped, column)
        print(f"* {label}: {value:.4f} V from {collector} to {emitter}, {len(names)} devices, for example {names[0]}")
    print(f"hbt_count = {sum(len(names) for names in grouped.values())}")
    print(f"dc_max_v = {worst(maxima, grouped, 0)[0]:.6g}")
    print(f"tran_max_v = {worst(maxima, grouped, 1)[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
