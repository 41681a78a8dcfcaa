# ------------------------------------------------------------------
# test_coupling.py   wiring capacitance of the extracted primitives
# ------------------------------------------------------------------

import subprocess
import sys

import pytest

from aloft_cells.analysis import coupling
from aloft_cells.driver import cells
from conftest import CASES, ROOT

PAIR = (CASES / "coupling" / "pair.spice").read_text()
FF = 1e-15


def test_figures_of_one_net():
    _, capacitors = coupling.read(PAIR, "pair_cell")
    found = coupling.net_figures(capacitors, "c1", "c2")
    assert found["ground"] == pytest.approx(10.5 * FF)
    assert found["partner"] == pytest.approx(3 * FF)      # two capacitors between the same nets add
    assert found["other"] == pytest.approx(1 * FF)
    assert found["node"] == pytest.approx((10.5 + 1 + 2 * 3) * FF)


def test_partner_counts_twice_and_sides_differ():
    report = coupling.cell_report(PAIR, "pair_cell", "hbt_pair_abba")
    assert report["c2"]["node"] == pytest.approx((11 + 2 * 3) * FF)
    assert report["c1"]["node"] > report["c2"]["node"]
    assert report["b1"]["partner"] == report["b2"]["partner"] == pytest.approx(3 * FF)


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("Cw3 c1 b1 1e-15", "Cw3 c1 b1 1e-1x5"), "unreadable"),
    (lambda text: text.replace("Cw3 c1 b1 1e-15", "Cw3 c1 b1"), "unreadable"),
    (lambda text: text.replace(".ends pair_cell", ""), "no .ends"),
    (lambda text: text.replace(".subckt pair_cell", ".subckt other"), "no .subckt"),
    (lambda text: text.replace(" e2 vss vdd\n", " vss vdd\n", 1), "no port e2"),
])
def test_garbled_netlist_fails(edit, says):
    with pytest.raises(coupling.CouplingError, match=says):
        coupling.cell_report(edit(PAIR), "pair_cell", "hbt_pair_abba")


def test_unknown_primitive_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.cell_report(PAIR, "pair_cell", "nokit_pair")


def fake_reports(value):
    """Every signal-path cell with each partnered port at 'value' to ground."""
    reports, ports = {}, {}
    for instance, (cell, nets) in coupling.connections().items():
        generator = cells.cells()[instance][1]
        names = {"hbt_pair_abba": "c1 c2 b1 b2 e1 e2 vss vdd", "hbt_steering_quad": "cp cn dump bl bd ep en vss vdd",
                 "rppd_load_pair": "a1 a2 b1 b2 vss vdd", "cmim_array": "t1 t2 bot vss vdd"}[generator].split()
        ports[cell] = names
        reports[cell] = {port: {"ground": value, "partner": 0.0, "other": 0.0, "node": value}
                         for pair in coupling.PARTNERS[generator].items() for port in pair}
    return reports, ports


def test_driver_node_sums_its_primitives_and_wiring():
    reports, ports = fake_reports(1 * FF)
    reports["hbt_pair_abba_input"]["c1"] = {"ground": 5 * FF, "partner": 2 * FF, "other": 1 * FF, "node": 0.0}
    nodes = coupling.node_report(reports, ports, wiring=20 * FF)
    assert nodes["c1p"]["parts"] == ["xin.c1", "xquad.ep"]
    assert nodes["c1p"]["node"] == pytest.approx((20 + 5 + 1 + 1 + 2 * 2) * FF)
    assert nodes["c1n"]["node"] == pytest.approx((20 + 1 + 1) * FF)
    assert nodes["o1p"]["parts"] == ["xquad.cp", "xrc1.a2", "xstage2.b1"]


def test_driver_node_without_its_primitive_fails():
    reports, ports = fake_reports(1 * FF)
    del reports["rppd_load_pair_rc1"]
    with pytest.raises(coupling.CouplingError, match="rppd_load_pair_rc1"):
        coupling.node_report(reports, ports)


def test_driver_port_count_must_match():
    reports, ports = fake_reports(1 * FF)
    ports["hbt_pair_abba_input"] = ports["hbt_pair_abba_input"][:-1]
    with pytest.raises(coupling.CouplingError, match="ports"):
        coupling.node_report(reports, ports)


# ------------------------------------------------------------------
# The wiring bench
# ------------------------------------------------------------------

def bench(tmp_path, text, *arguments):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wiring.py"), *arguments],
                          capture_output=True, text=True, env={"SIGNOFF_NETLIST": str(netlist)})


@pytest.mark.parametrize("first, second, larger", [("10e-15", "12e-15", "18.000"), ("11e-15", "10e-15", "18.500")])
def test_bench_prints_the_larger_side(tmp_path, first, second, larger):
    text = PAIR.replace("Cw1 c1 vss 10e-15", f"Cw1 c1 vss {first}").replace("Cw2 c2 vss 11e-15", f"Cw2 c2 vss {second}")
    done = bench(tmp_path, text, "hbt_pair_abba", "pair_cell")
    assert done.returncode == 0, done.stderr
    assert f"c1c2_node_ff = {larger}" in done.stdout.splitlines()


def test_bench_fails_on_a_garbled_netlist(tmp_path):
    done = bench(tmp_path, PAIR.replace("Cw0 c1 c2 2e-15", "Cw0 c1 c2 two"), "hbt_pair_abba", "pair_cell")
    assert done.returncode != 0 and "unreadable" in done.stderr


def test_bench_fails_without_a_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "wiring.py"), "hbt_pair_abba", "pair_cell"],
                          capture_output=True, text=True, env={"SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})
    assert done.returncode != 0
