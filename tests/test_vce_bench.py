# ------------------------------------------------------------------
# test_vce_bench.py   the vce command bench: netlist reading, maxima
# ------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("vce_bench", ROOT / "benches" / "vce.py")
vce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vce)


def read(name):
    return (CASES / "vce" / name).read_text()


def test_hierarchical_netlist_names_every_device():
    found = vce.devices(read("hierarchical.spice"))
    assert found == [("xdut.xin.qa1", "xdut.c1p", "xdut.e1p"), ("xdut.xin.qa2", "xdut.c1p", "xdut.e1p"),
                     ("xdut.xin.qb1", "xdut.c1n", "xdut.e1n"), ("xdut.xq2", "outp", "xdut.e2p")]
    assert vce.pairs(found)[("xdut.c1p", "xdut.e1p")] == ["xdut.xin.qa1", "xdut.xin.qa2"]


def test_flat_netlist_keeps_dummies_and_ground():
    found = vce.devices(read("flat.spice"))
    assert [name for name, _, _ in found] == ["xdut.x0", "xdut.x1", "xdut.x2"]
    assert found[2][1:] == ("0", "0")


@pytest.mark.parametrize("name", ["no_top.spice", "wrong_ports.spice", "no_hbt.spice", "unclosed.spice",
                                  "short_instance.spice", "wrong_child.spice"])
def test_bad_netlists_fail(name):
    with pytest.raises(vce.BenchError):
        vce.devices(read(name))


def test_garbled_continuation_fails():
    with pytest.raises(vce.BenchError):
        vce.logical_lines("+ Nx=1\n.subckt vga_driver a b\n.ends")


def test_deck_probes_each_pair_once():
    grouped = vce.pairs(vce.devices(read("hierarchical.spice")))
    text = vce.deck("header.spice", "cells.spice", grouped, 3.3)
    assert text.count("tran ") == 1 and text.count("dc vc ") == 1
    assert "let tranmax2 = vecmax(v(outp) - v(xdut.e2p))" in text
    assert "dc vc 0 1.2 0.1 vcm 2.0000 2.2000 0.1" in text


PRINTED = "dcmax0 = 1.20\ntranmax0 = 1.31\ndcmax1 = 1.27\ntranmax1 = 1.29\n"


def test_maxima_are_read():
    assert vce.read_maxima(PRINTED, 2) == {0: (1.20, 1.31), 1: (1.27, 1.29)}


@pytest.mark.parametrize("text", [PRINTED.replace("tranmax1 = 1.29\n", ""), PRINTED.replace("1.27", "nan"),
                                  PRINTED.replace("1.27", "-1.000000e+09"), PRINTED.replace("1.27", "1.2.7"), ""])
def test_missing_or_garbled_maxima_fail(text):
    with pytest.raises(vce.BenchError):
        vce.read_maxima(text, 2)


@pytest.mark.parametrize("first, second", [(1.51, 1.49), (1.49, 1.51)])
def test_worst_is_found_in_either_order(first, second):
    grouped = {("c1", "e1"): ["q1"], ("c2", "e2"): ["q2"]}
    maxima = {0: (first, 0.1), 1: (second, 0.2)}
    value, collector, _, names = vce.worst(maxima, grouped, 0)
    assert value == 1.51 and names == (["q1"] if first > second else ["q2"])
    assert vce.worst(maxima, grouped, 1)[0] == 0.2


def test_no_maxima_fail():
    with pytest.raises(vce.BenchError):
        vce.worst({}, {}, 0)


def test_command_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "vce.py")], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


def test_command_with_missing_netlist_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_VDD="3.3")
    (tmp_path / "header.spice").write_text("* header\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "vce.py")], capture_output=True, text=True,
                          env=environment, cwd=tmp_path)
    assert done.returncode == 1 and "no file" in done.stderr
