# ------------------------------------------------------------------
# test_layout_checks_bench.py   layout checks as signoff benches
# ------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "layout_checks.py"
SCHEMATIC = ROOT / "schematics" / "vga_driver.spice"


def run(arguments, netlist):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=environment, timeout=300)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                   if " = " in line and not line.startswith("*"))}


def test_paths_on_the_driver(driver_gds):
    done = run(["paths", str(driver_gds)], SCHEMATIC)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["worst_difference_mohm"] <= 50
    assert found["worst_difference_mohm"] == max(found[f"{name}_difference_mohm"] for name in ("e1", "t1", "o1", "e2", "mid"))
    assert found["e1p_ohm"] > 0 and found["e1n_ohm"] > 0


def test_density_on_the_driver(driver_gds):
    done = run(["density", str(driver_gds)], SCHEMATIC)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["worst_ratio"] > 0


@pytest.mark.parametrize("check", ["density", "paths"])
def test_without_a_netlist_fails(driver_gds, check):
    done = run([check, str(driver_gds)], None)
    assert done.returncode != 0 and "SIGNOFF_NETLIST" in done.stderr


def test_netlist_of_another_circuit_fails(driver_gds, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(SCHEMATIC.read_text().replace(".subckt vga_driver inp inn", ".subckt vga_driver inp inx"))
    done = run(["paths", str(driver_gds)], other)
    assert done.returncode != 0 and "ports" in done.stderr


def test_netlist_without_the_cell_fails(driver_gds, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* empty\n.end\n")
    done = run(["density", str(driver_gds)], other)
    assert done.returncode != 0 and "no subcircuit" in done.stderr


def test_missing_layout_fails(tmp_path):
    done = run(["paths", str(tmp_path / "none.gds")], SCHEMATIC)
    assert done.returncode != 0 and "no layout" in done.stderr


def test_unknown_check_fails(driver_gds):
    done = run(["width", str(driver_gds)], SCHEMATIC)
    assert done.returncode == 2
