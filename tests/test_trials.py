# ------------------------------------------------------------------
# test_trials.py   reading the sizing trials back from signoff sim
# ------------------------------------------------------------------

import pytest

from aloft_cells.driver import trials
from conftest import CASES

COMPLETE = (CASES / "trials" / "complete.txt").read_text()


def test_complete_output_is_summarised():
    found = trials.summary(COMPLETE)
    assert found["gain_hot"] == 14.268 and found["bw_hot"] == 12.296
    assert found["peaking"] == (0.20508, "fast_cold")
    assert found["offset_tt"] == 0.513 and found["offset_hot"] == 0.714
    assert found["range"] == (36.332, "slow_hot")
    assert found["current"] == (11.033, "fast_cold")
    assert found["vce"] == (1.3013, "tt")


@pytest.mark.parametrize("values, expected", [({"a": 1.0, "b": 2.0}, (2.0, "b")), ({"b": 2.0, "a": 1.0}, (2.0, "b"))])
def test_worst_largest_in_either_order(values, expected):
    assert trials.worst(values) == expected


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_worst_least_in_either_order(values):
    assert trials.worst(values, largest=False) == (1.0, "a")


def test_nothing_to_choose_fails():
    with pytest.raises(trials.TrialError):
        trials.worst({})


@pytest.mark.parametrize("drop", ["ac slow_hot:", "offset slow_hot mismatch:", "vce fast_cold:", "dc tt:"])
def test_missing_line_fails(drop):
    text = "\n".join(line for line in COMPLETE.splitlines() if not line.startswith(drop))
    with pytest.raises(trials.TrialError):
        trials.summary(text)


@pytest.mark.parametrize("old, new", [("gain_db=14.268", "gain_db=14.2.68"), ("(sigma 0.714)", "(sigma x)")])
def test_garbled_figure_fails(old, new):
    with pytest.raises(trials.TrialError):
        trials.summary(COMPLETE.replace(old, new))


def test_every_trial_writes_a_schematic():
    for name, (_, changes) in trials.TRIALS.items():
        text = trials.schematic.text(trials.sized(changes))
        assert ".subckt vga_driver" in text, name


# ------------------------------------------------------------------
# Extracted primitives in the trial copy
# ------------------------------------------------------------------

from aloft_cells.driver import cells, trial  # noqa: E402

EXTRACTED_RC1 = """* rppd_load_pair_rc1, extracted by Magic
.subckt rppd_load_pair_rc1 a1 a2 b1 b2 vss vdd
X0 a1 a2 vss rppd l=5.73u w=2.6u b=0
X1 b1 b2 vss rppd l=5.73u w=2.6u b=0
Cw0 a2 b2 1e-15
.ends
"""


def test_extracted_subcircuit_takes_the_place_of_the_schematic_one():
    text = trial.spliced(trials.schematic.text(), {"rppd_load_pair_rc1": EXTRACTED_RC1})
    block = text[text.index(".subckt rppd_load_pair_rc1"):]
    block = block[:block.index(".ends")]
    assert "Cw0 a2 b2 1e-15" in block and "RA " not in block
    assert text.count(".subckt rppd_load_pair_rc1") == 1
    assert "xrc1    vdd  o1p  vdd  o1n  vss  vdd  rppd_load_pair_rc1" in text


def test_extracted_ports_in_another_order_fail():
    swapped = EXTRACTED_RC1.replace("a1 a2 b1 b2 vss vdd", "a1 b1 a2 b2 vss vdd")
    with pytest.raises(trial.TrialError, match="ports"):
        trial.spliced(trials.schematic.text(), {"rppd_load_pair_rc1": swapped})


@pytest.mark.parametrize("name, extracted", [("rppd_load_pair_rc1", EXTRACTED_RC1.replace(".subckt rppd_load_pair_rc1", ".subckt other")),
                                             ("nokit_cell", EXTRACTED_RC1)])
def test_extracted_cell_missing_on_either_side_fails(name, extracted):
    with pytest.raises(trial.TrialError, match="no .subckt"):
        trial.spliced(trials.schematic.text(), {name: extracted})


def test_every_driver_cell_is_a_subcircuit_of_the_schematic():
    text = trials.schematic.text()
    for instance, (name, generator, _) in cells.cells().items():
        assert f".subckt {name} " in text, instance
    assert set(cells.SIGNAL_PATH) <= set(cells.cells())


def test_every_extracted_trial_writes_a_schematic():
    for name, (_, changes) in trials.EXTRACTED_TRIALS.items():
        text = trials.schematic.text(trials.sized(changes))
        assert ".subckt vga_driver" in text, name


def test_extracted_table_names_its_wiring_and_is_a_section_of_the_other():
    figures = trials.summary(COMPLETE)
    text = trials.table({"committed": ("the committed sizes", figures)}, extracted=True)
    assert "20 fF of top-level wiring" in text and "--extracted" in text
    assert "\n" + "-" * 53 + "\n" in text and "=" * 53 not in text
    plain = trials.table({"committed": ("the committed sizes", figures)})
    assert plain.rstrip().endswith(".. include:: driver_trials_extracted.rst")
