# ------------------------------------------------------------------
# schematic.py  writes the vga_driver schematic from the size table
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .sizes import SIZES, Sizes

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "schematics" / "vga_driver.spice"
COMMAND = "python -m aloft_cells.driver.schematic"

SHEET = 260.0       # rppd ohm per square
HEAD = 35.0         # ohm um at each head
NPN = "npn13G2 le=900e-9 we=70.0n"
PORTS = ("inp", "inn", "outp", "outn", "vctrl", "iref", "vdd", "vss")


def segment(resistance, segments, width):
    """(width, length) in um of one rppd segment of a leg of 'segments' in parallel."""
    length = width * (resistance * segments - 2 * HEAD / width) / SHEET
    length = round(length / 0.005) * 0.005
    if length < 0.5:
        raise ValueError(f"{resistance} ohm in {segments} segments of {width} um gives {length:.3f} um, below 0.5 um")
    return width, length


def microns(value):
    return f"{value:g}e-6"


# ------------------------------------------------------------------
# Primitive subcircuits
# ------------------------------------------------------------------

def ties():
    return ["Rsub  vss sub  ptap1", "Rwell vdd well ntap1"]


def pair(name, units, nx):
    lines = [f".subckt {name} c1 c2 b1 b2 e1 e2 vss vdd"]
    for group, (c, b, e) in (("A", ("c1", "b1", "e1")), ("B", ("c2", "b2", "e2"))):
        lines += [f"Q{group}{k:<3d} {c}  {b}  {e}  sub  {NPN} Nx={nx}" for k in range(1, units + 1)]
    return lines + ties() + [f".ends {name}"]


def resistors(name, size):
    width, length = segment(size.resistance, size.segments, size.width)
    body = f"rppd w={microns(width)} l={microns(length)} b=0 m={size.segments}"
    return [f".subckt {name} a1 a2 b1 b2 vss vdd",
            f"RA    a1  a2  sub  {body}",
            f"RB    b1  b2  sub  {body}"] + ties() + [f".ends {name}"]


def capacitors(name, size):
    per_group = size.rows * size.columns // 2
    body = f"cap_cmim w={microns(size.unit)} l={microns(size.unit)} m={per_group}"
    return [f".subckt {name} t1 t2 bot vss vdd",
            f"C1    t1  bot  {body}",
            f"C2    t2  bot  {body}"] + ties() + [f".ends {name}"]


def quad(name, nx):
    return [f".subckt {name} cp cn dump bl bd ep en vss vdd",
            f"QLP   cp    bl  ep  sub  {NPN} Nx={nx}",
            f"QDP   dump  bd  ep  sub  {NPN} Nx={nx}",
            f"QLN   cn    bl  en  sub  {NPN} Nx={nx}",
            f"QDN   dump  bd  en  sub  {NPN} Nx={nx}"] + ties() + [f".ends {name}"]


def bank(name, ratios, width, length):
    unit = f"sg13_hv_nmos w={microns(width)} l={microns(length)} ng=2"
    outputs = [f"out{k}" for k in range(1, len(ratios) + 1)]
    lines = [f".subckt {name} ref {' '.join(outputs)} vss vdd",
             f"MR    ref   ref  vss  sub  {unit} m=1"]
    lines += [f"MO{k}   {out}  ref  vss  sub  {unit} m={ratio}" for k, (out, ratio) in enumerate(zip(outputs, ratios), 1)]
    return lines + ties() + [f".ends {name}"]


def control_pair(name, units, width, length):
    unit = f"sg13_hv_nmos w={microns(width)} l={microns(length)} ng=2 m={units}"
    return [f".subckt {name} da db sa sb ga gb vss vdd",
            f"MA    da  ga  sa  sub  {unit}",
            f"MB    db  gb  sb  sub  {unit}"] + ties() + [f".ends {name}"]


# ------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------

def dividers(above, below):
    """Two chains of equal legs, vdd to ga to vctrl and vdd to gb to vss, one leg of each in every pair."""
    count = above + below

    def chain(gate, end):
        taps = [f"{gate}{k}" for k in range(1, count - 1)]
        return ["vdd", *taps[:above - 1], gate, *taps[above - 1:], end]

    chain_a = chain("ga", "vctrl")
    chain_b = chain("gb", "vss")
    return [f"xdiv{k + 1:<3d} {chain_a[k]:<4s} {chain_a[k + 1]:<4s} {chain_b[k]:<4s} {chain_b[k + 1]:<4s} vss  vdd  "
            "rppd_load_pair_divider" for k in range(count)]


def top(s: Sizes, load_body="vss"):
    _, load_length = segment(s.output_load, 1, s.output_load_width)
    return [
        f".subckt vga_driver {' '.join(PORTS)}",
        "* stage 1: input pair, degeneration, steering quad, loads",
        "xin     c1p  c1n  inp  inn  e1p  e1n  vss  vdd  hbt_pair_abba_input",
        "xre1    e1p  t1   e1n  t1   vss  vdd  rppd_load_pair_re1",
        "xquad   o1p  o1n  vdd  bl   bd   c1p  c1n  vss  vdd  hbt_steering_quad_driver",
        "xrc1    vdd  o1p  vdd  o1n  vss  vdd  rppd_load_pair_rc1",
        "* stage 2: pair, emitter network, loads and the floating 100 ohm load",
        "xstage2 outp outn o1p  o1n  e2p  e2n  vss  vdd  hbt_pair_abba_stage2",
        "xre2    e2p  mid  e2n  mid  vss  vdd  rppd_load_pair_re2",
        "xce     e2p  e2n  mid  vss  vdd  cmim_array_emitter",
        "xrc2    vdd  outp vdd  outn vss  vdd  rppd_load_pair_rc2",
        f"Rload   outp outn {load_body:<4s} rppd w={microns(s.output_load_width)} l={microns(load_length)} b=0",
        "* tails and the interface bias from one mirror bank",
        "xbank   iref t1   mid  ti   vss  vdd  hvnmos_mirror_bank_driver",
        "* gain-control interface: the gates sit on equal dividers from vdd, A's to",
        "* vctrl and B's to ground, so vdd drops out of their difference; half the",
        "* tail through both legs of xrs in the source of A sets the centre of the law",
        "xcg     bd   bl   sa   ti   ga   gb   vss  vdd  hvnmos_cg_pair_driver",
        "xrs     sa   sm   sm   ti   vss  vdd  rppd_load_pair_rs",
        "xrl     vdd  bl   vdd  bd   vss  vdd  rppd_load_pair_rl",
    ] + dividers(*s.divider_legs) + [
        ".ends vga_driver",
    ]


def primitives(s: Sizes = SIZES):
    """The subcircuit of every primitive, in the order the schematic gives them."""
    return [
        pair("hbt_pair_abba_input", s.input_pair.units, s.input_pair.nx),
        resistors("rppd_load_pair_re1", s.degeneration1),
        quad("hbt_steering_quad_driver", s.quad_nx),
        resistors("rppd_load_pair_rc1", s.load1),
        pair("hbt_pair_abba_stage2", s.stage2_pair.units, s.stage2_pair.nx),
        resistors("rppd_load_pair_re2", s.degeneration2),
        capacitors("cmim_array_emitter", s.emitter_capacitors),
        resistors("rppd_load_pair_rc2", s.load2),
        bank("hvnmos_mirror_bank_driver", (s.tail1, s.tail2, s.control_tail), s.bank_width, s.bank_length),
        control_pair("hvnmos_cg_pair_driver", s.control_units, s.control_width, s.control_length),
        resistors("rppd_load_pair_rs", s.control_offset),
        resistors("rppd_load_pair_rl", s.control_load),
        resistors("rppd_load_pair_divider", s.divider),
    ]


def text(s: Sizes = SIZES):
    blocks = primitives(s) + [top(s)]
    header = ["* " + "-" * 66,
              "* vga_driver.spice     variable-gain driver, primitives and top cell",
              "* " + "-" * 66,
              f"* Generated by '{COMMAND}' from aloft_cells/driver/sizes.py;",
              "* change those and rerun instead of editing this file.  Every HBT",
              "* unit is its own instance, because an npn13G2 written with m keeps",
              "* the mismatch of a single instance.  The dummies of the primitives",
              "* have every terminal on one net, carry no signal and are left out."]
    body = []
    for block in blocks:
        body += [""] + block
    return "\n".join(header + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="fail when the committed file differs")
    args = parser.parse_args(argv)
    written = text()
    if args.check:
        if not args.output.is_file() or args.output.read_text() != written:
            print(f"{args.output} differs from what {COMMAND} writes")
            return 1
        print(f"{args.output} is up to date")
        return 0
    args.output.write_text(written)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
