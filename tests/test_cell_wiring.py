# ------------------------------------------------------------------
# test_cell_wiring.py   run parameters reach the cell_wiring decks
# ------------------------------------------------------------------

import importlib.util
import json
import re

import pytest

import stand_in
from aloft_cells.analysis import spice
from conftest import CASES, ROOT

RECORD = json.loads((CASES / "cell_wiring" / "parameters.json").read_text())

specification = importlib.util.spec_from_file_location("cell_wiring", ROOT / "benches" / "cell_wiring.py")
cell_wiring = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cell_wiring)


def assembled(row, folder):
    deck = ROOT / row["deck"]
    header = folder / "header.spice"
    header.write_text(row.get("header_text") or "".join(f".param {name}={value}\n"
                                                       for name, value in {"vdd": "3.3", **row["header"]}.items()))
    netlist = folder / "driver.spice"
    netlist.write_text(stand_in.driver("0", stand_in.inner_nodes(deck.read_text())))
    return cell_wiring.deck(deck, header, netlist)


@pytest.mark.parametrize("row", RECORD["runs"], ids=[row["name"] for row in RECORD["runs"]])
def test_the_run_parameters_reach_the_deck(row, tmp_path):
    text = assembled(row, tmp_path)
    text = re.sub(r"(?is)^\.control.*?^\.endc", ".control\nop\nlet iref_v = v(iref)\nlet cm_v = v(cm)\nprint iref_v cm_v\n.endc",
                  text, flags=re.M)
    found = spice.figures(spice.run(text, tmp_path, "deck"))
    assert found["iref_v"] == pytest.approx(row["iref"] * 1e4, rel=1e-6)
    assert found["cm_v"] == pytest.approx(row["vin"], rel=1e-6)


@pytest.mark.parametrize("row", RECORD["refused"], ids=[row["name"] for row in RECORD["refused"]])
def test_a_parameter_that_cannot_be_passed_is_refused(row, tmp_path):
    with pytest.raises(spice.SimulationError, match=row["reason"]):
        assembled(row, tmp_path)


def test_the_deck_keeps_its_other_parameters(tmp_path):
    text = assembled(RECORD["runs"][0], tmp_path)
    assert ".param vin={vdd-1.2}" in text
    assert not re.search(r"(?im)^\.param\s+iref\b", text)
