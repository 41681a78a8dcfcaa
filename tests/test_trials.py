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
