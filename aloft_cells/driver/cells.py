# ------------------------------------------------------------------
# cells.py      primitives of vga_driver at their driver sizes
# ------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from .. import kit
from .schematic import ROOT
from .sizes import SIZES, Sizes

COMMAND = "python -m aloft_cells.driver.cells"
FOLDER = ROOT / "build" / "gds" / "driver"
CONFIG = "signoff/driver_cells.toml"

# instances on the signal path, whose extracted netlists the trials use
SIGNAL_PATH = ("xin", "xre1", "xquad", "xrc1", "xstage2", "xre2", "xce", "xrc2")


def resistors(size):
    return {"resistance": size.resistance, "width": size.width, "segments": size.segments,
            "track": size.track, "stub": size.stub, "tall_via1": size.tall_via1}


def cells(s: Sizes = SIZES):
    """{instance: (cell, generator, parameters)}, the cell named as its subcircuit in the schematic."""
    pair = lambda p: {"units": p.units, "nx": p.nx, "rows": p.rows, "outer": p.outer}
    return {
        "xin":     ("hbt_pair_abba_input", "hbt_pair_abba", pair(s.input_pair)),
        "xre1":    ("rppd_load_pair_re1", "rppd_load_pair", resistors(s.degeneration1)),
        "xquad":   ("hbt_steering_quad_driver", "hbt_steering_quad", {"nx": s.quad_nx}),
        "xrc1":    ("rppd_load_pair_rc1", "rppd_load_pair", resistors(s.load1)),
        "xstage2": ("hbt_pair_abba_stage2", "hbt_pair_abba", pair(s.stage2_pair)),
        "xre2":    ("rppd_load_pair_re2", "rppd_load_pair", resistors(s.degeneration2)),
        "xce":     ("cmim_array_emitter", "cmim_array",
                    {"unit": s.emitter_capacitors.unit, "rows": s.emitter_capacitors.rows,
                     "columns": s.emitter_capacitors.columns}),
        "xrc2":    ("rppd_load_pair_rc2", "rppd_load_pair", resistors(s.load2)),
        "xbank":   ("hvnmos_mirror_bank_driver", "hvnmos_mirror_bank",
                    {"ratios": (s.tail1, s.tail2, s.control_tail), "width": s.bank_width, "length": s.bank_length}),
        "xcg":     ("hvnmos_cg_pair_driver", "hvnmos_cg_pair",
                    {"units": s.control_units, "width": s.control_width, "length": s.control_length}),
        "xrs":     ("rppd_load_pair_rs", "rppd_load_pair", resistors(s.control_offset)),
        "xrl":     ("rppd_load_pair_rl", "rppd_load_pair", resistors(s.control_load)),
        "xdiv":    ("rppd_load_pair_divider", "rppd_load_pair", resistors(s.divider)),
    }


def jobs(folder=FOLDER, s: Sizes = SIZES):
    return [{"cell": generator, "params": given, "name": name, "out": f"{folder}/{name}.gds"}
            for name, generator, given in cells(s).values()]


def build(folder=FOLDER, s: Sizes = SIZES, klayout="klayout"):
    """Write every driver-size cell with the KLayout build entry; returns the klayout exit code."""
    done = kit.klayout_zz(["-r", ROOT / "aloft_cells" / "build.py", "-rd", f"jobs={json.dumps(jobs(folder, s))}"],
                          klayout=klayout, cwd=ROOT)
    return done.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    return build(args.folder)


if __name__ == "__main__":
    sys.exit(main())
