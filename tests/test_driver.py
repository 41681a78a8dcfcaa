# ------------------------------------------------------------------
# test_driver.py   driver schematic writer and its trial copy
# ------------------------------------------------------------------

import dataclasses

import numpy as np
import pytest

from aloft_cells.driver import schematic, trial
from aloft_cells.driver.sizes import SIZES, Pair
from aloft_cells.generate import make_params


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


# ------------------------------------------------------------------
# Gain-control interface
# ------------------------------------------------------------------

def divider_legs(text):
    """[(pair, chain, node, node)] of every leg of the divider pairs in the top cell."""
    legs = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xdiv"):
            assert words[-1] == "rppd_load_pair_divider" and words[5:7] == ["vss", "vdd"], line
            legs += [(words[0], "a", words[1], words[2]), (words[0], "b", words[3], words[4])]
    return legs


def tap(legs, node, sources):
    """Voltage of one node of a chain of equal legs, the other ends held at the given voltages."""
    names = sorted({end for _, _, *ends in legs for end in ends} - set(sources))
    index = {name: k for k, name in enumerate(names)}
    matrix, vector = np.zeros((len(names), len(names))), np.zeros(len(names))
    for _, _, first, second in legs:
        for here, there in ((first, second), (second, first)):
            if here in index:
                matrix[index[here], index[here]] += 1
                if there in index:
                    matrix[index[here], index[there]] -= 1
                else:
                    vector[index[here]] += sources[there]
    return np.linalg.solve(matrix, vector)[index[node]]


def test_both_gates_take_the_same_fraction_of_vdd():
    legs = divider_legs(schematic.text())
    chain_a = [leg for leg in legs if leg[1] == "a"]
    chain_b = [leg for leg in legs if leg[1] == "b"]
    assert tap(chain_a, "ga", {"vdd": 1, "vctrl": 0}) == pytest.approx(0.6)
    assert tap(chain_b, "gb", {"vdd": 1, "vss": 0}) == pytest.approx(0.6)
    assert tap(chain_a, "ga", {"vdd": 0, "vctrl": 1}) == pytest.approx(0.4)


def test_every_divider_pair_holds_one_leg_of_each_chain_at_one_place():
    legs = divider_legs(schematic.text())
    pairs = sorted({pair for pair, *_ in legs})
    assert len(pairs) == sum(SIZES.divider_legs) and len(legs) == 2 * len(pairs)
    for place, pair in enumerate(pairs):
        (_, _, a_top, _), (_, _, b_top, _) = [leg for leg in legs if leg[0] == pair]
        assert (a_top == b_top == "vdd") if place == 0 else (a_top.startswith("ga") and b_top.startswith("gb"))


@pytest.mark.parametrize("above, below", [(1, 4), (2, 3), (3, 2)])
def test_divider_fraction_follows_the_legs(above, below):
    legs = divider_legs("\n".join(schematic.dividers(above, below)))
    fraction = below / (above + below)
    assert tap([leg for leg in legs if leg[1] == "a"], "ga", {"vdd": 1, "vctrl": 0}) == pytest.approx(fraction)
    assert tap([leg for leg in legs if leg[1] == "b"], "gb", {"vdd": 1, "vss": 0}) == pytest.approx(fraction)


def test_offset_resistors_sit_in_the_source_of_a_only():
    lines = {line.split()[0]: line.split() for line in schematic.text().splitlines() if line.startswith(("xcg", "xrs"))}
    assert lines["xcg"][1:7] == ["bd", "bl", "sa", "ti", "ga", "gb"]
    assert lines["xrs"][1:5] == ["sa", "sm", "sm", "ti"]


@pytest.mark.parametrize("field", ["degeneration1", "load1", "degeneration2", "load2", "control_offset", "control_load",
                                   "divider"])
def test_every_resistor_pair_of_the_driver_is_drawable_at_its_size(field):
    size = getattr(SIZES, field)
    drawn = make_params("rppd_load_pair", {"resistance": size.resistance, "width": size.width, "segments": size.segments})
    assert schematic.segment(size.resistance, size.segments, size.width) == (size.width, pytest.approx(drawn.length))
