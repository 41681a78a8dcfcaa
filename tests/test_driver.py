# ------------------------------------------------------------------
# test_driver.py   driver schematic writer and its trial copy
# ------------------------------------------------------------------

import dataclasses

import pytest

from aloft_cells.driver import schematic, trial
from aloft_cells.driver.sizes import SIZES, Pair


def test_committed_schematic_is_what_the_writer_gives():
    assert schematic.OUTPUT.read_text() == schematic.text(), "run python -m aloft_cells.driver.schematic"


def test_every_unit_is_its_own_instance():
    text = schematic.text()
    block = text[text.index(".subckt hbt_pair_abba_input"):text.index(".ends hbt_pair_abba_input")]
    assert block.count("npn13G2") == 2 * SIZES.input_pair.units
    assert " m=" not in block


def test_top_cell_ports_in_order():
    line = next(line for line in schematic.text().splitlines() if line.startswith(".subckt vga_driver"))
    assert tuple(line.split()[2:]) == schematic.PORTS


def test_segment_length_by_hand():
    # 150 ohm over four 2.6 um segments: (600 - 70 / 2.6) * 2.6 / 260 = 5.73 um
    assert schematic.segment(150.0, 4, 2.6) == (2.6, 5.73)


def test_segment_below_the_pcell_least_length_fails():
    with pytest.raises(ValueError):
        schematic.segment(1.0, 2, 4.0)


def test_sizes_reach_the_schematic():
    changed = dataclasses.replace(SIZES, input_pair=Pair(48, 1, 12), tail2=120)
    text = schematic.text(changed)
    assert text.count("Nx=1") == 2 * 48 + 2 * SIZES.stage2_pair.units
    assert "m=120" in text


def test_trial_copy_loads_every_node_once():
    text = trial.loaded(schematic.text(), 40e-15)
    added = [line for line in text.splitlines() if line.startswith("Cwire_")]
    assert len(added) == len(trial.NODES) and all(line.endswith("vss 4e-14") for line in added)
    body = text[text.index(".subckt vga_driver"):text.index(".ends vga_driver")]
    assert all(line in body for line in added)
    assert "Cwire" not in schematic.text()


@pytest.mark.parametrize("farads", [0.0, -1e-15, float("nan")])
def test_trial_refuses_a_load_that_is_not_positive(farads):
    with pytest.raises(trial.TrialError):
        trial.loaded(schematic.text(), farads)


def test_trial_refuses_a_schematic_without_the_top_cell_or_a_node():
    with pytest.raises(trial.TrialError):
        trial.loaded(".subckt other a b\n.ends other\n", 40e-15)
    with pytest.raises(trial.TrialError):
        trial.loaded(schematic.text().replace("o1p", "x1p"), 40e-15)
