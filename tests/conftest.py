# ------------------------------------------------------------------
# conftest.py   shared fixtures: built layouts and synthetic cases
# ------------------------------------------------------------------

import json
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from aloft_cells import kit  # noqa: E402

# pair variants built once for the geometry tests: (units, rows)
PAIRS = [(2, 1), (4, 1), (4, 2), (8, 1), (8, 2), (8, 4), (48, 1), (48, 2), (48, 12)]

# steering-quad Nx built once for the translation tests
QUADS = [1, 4, 10]


def klayout_run(definition, root=ROOT):
    """Run the build entry of the project at root under klayout -zz with one -rd definition; returns the finished process."""
    environment = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")))
    return kit.klayout_zz(["-r", Path(root) / "aloft_cells" / "build.py", "-rd", definition],
                          capture_output=True, text=True, env=environment, timeout=600)


def klayout_build(jobs):
    """Run the generators under klayout -zz; returns the finished process."""
    return klayout_run(f"jobs={json.dumps(jobs)}")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """{name: GDS path} for the library cells and the pair variants."""
    folder = tmp_path_factory.mktemp("gds")
    jobs = [{"cell": "hbt_pair_abba", "params": {"units": units, "rows": rows}, "out": str(folder / f"pair_{units}_{rows}.gds")}
            for units, rows in PAIRS]
    jobs += [{"cell": "hbt_pair_abba", "out": str(folder / "hbt_pair_abba.gds")},
             {"cell": "guard_ring", "out": str(folder / "guard_ring.gds")},
             {"cell": "hbt_bias_mirror", "out": str(folder / "hbt_bias_mirror.gds")},
             {"cell": "hvnmos_tail_mirror", "out": str(folder / "hvnmos_tail_mirror.gds")},
             {"cell": "hvnmos_tail_mirror", "params": {"ratio": 60}, "out": str(folder / "hvnmos_tail_mirror_60.gds")},
             {"cell": "hvnmos_cg_pair", "out": str(folder / "hvnmos_cg_pair.gds")},
             {"cell": "hvnmos_cg_pair", "params": {"units": 8}, "out": str(folder / "cg_pair_8.gds")},
             {"cell": "hvnmos_tail_mirror", "params": {"length": 2.0}, "out": str(folder / "tail_mirror_long.gds")},
             {"cell": "hvnmos_cg_pair", "params": {"length": 2.0}, "out": str(folder / "cg_pair_long.gds")},
             {"cell": "hvnmos_mirror_bank", "out": str(folder / "hvnmos_mirror_bank.gds")},
             {"cell": "hvnmos_mirror_bank", "params": {"ratios": [30, 60, 2], "rows": 5}, "out": str(folder / "bank_30_60_2.gds")},
             {"cell": "hvnmos_mirror_bank", "params": {"ratios": [20, 4]}, "out": str(folder / "bank_20_4.gds")},
             {"cell": "rppd_load_pair", "out": str(folder / "rppd_load_pair.gds")},
             {"cell": "rppd_load_pair", "params": {"segments": 8, "width": 1.2}, "out": str(folder / "rppd_load_pair_8.gds")},
             {"cell": "cmim_array", "out": str(folder / "cmim_array.gds")},
             {"cell": "cmim_array", "params": {"rows": 2, "columns": 4, "unit": 6.0}, "out": str(folder / "cmim_array_2x4.gds")},
             {"cell": "hbt_steering_quad", "out": str(folder / "hbt_steering_quad.gds")}]
    jobs += [{"cell": "hbt_steering_quad", "params": {"nx": nx}, "out": str(folder / f"quad_{nx}.gds")} for nx in QUADS]
    done = klayout_build(jobs)
    assert done.returncode == 0, done.stdout + done.stderr
    return {Path(job["out"]).stem: Path(job["out"]) for job in jobs}


@pytest.fixture(scope="session")
def driver_gds(tmp_path_factory):
    """GDS path of the vga_driver top cell, built once."""
    path = tmp_path_factory.mktemp("driver") / "vga_driver.gds"
    done = klayout_run(f"driver={path}")
    assert done.returncode == 0 and path.is_file(), done.stdout + done.stderr
    return path


def case(path):
    return json.loads((CASES / path).read_text())


# ------------------------------------------------------------------
# Synthetic layouts
# ------------------------------------------------------------------
def nm(microns):
    return round(microns * 1000)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(db.Point(nm(x), nm(y)))))
