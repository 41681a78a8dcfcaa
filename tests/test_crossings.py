# ------------------------------------------------------------------
# test_crossings.py   reading the crossing runs back
# ------------------------------------------------------------------

import pytest

from aloft_cells.analysis import crossings
from conftest import CASES

FOLDER = CASES / "crossings"


def test_values_are_read_with_their_crossing():
    found = crossings.read_values(FOLDER / "values.csv")
    assert ("mirror_ratio", "slow_cold", 5.30, "A/A") in found
    assert ("pair_vbe_mismatch", "passive_fast", 1.5, "mV") in found


@pytest.mark.parametrize("name", ["garbled.csv", "wrong_columns.csv", "absent.csv"])
def test_bad_values_fail(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(FOLDER / name)


def test_rows_are_judged_against_their_limits():
    rows = crossings.collect(crossings.read_values(FOLDER / "values.csv"))
    assert rows["gain_max"][1]["slow_cold"][3] and not rows["gain_max"][1]["fast_hot_low"][3]
    assert rows["mirror_ratio"][1]["slow_cold"] == (4.90, 5.30, "A/A", False)
    assert rows["peaking"][1]["passive_slow"][3] and "slow_cold" not in rows["peaking"][1]


@pytest.mark.parametrize("order", [[4.90, 5.30], [5.30, 4.90]])
def test_samples_give_their_range_in_either_order(order):
    values = [("mirror_ratio", "slow_cold", value, "A/A") for value in order]
    assert crossings.collect(values)["mirror_ratio"][1]["slow_cold"][:2] == (4.90, 5.30)


def test_report_marks_a_miss():
    rows = crossings.collect(crossings.read_values(FOLDER / "values.csv"))
    steering = {name: (290.0, -180.0) for name in crossings.CROSSINGS}
    text = crossings.report(rows, steering)
    assert "11.9 dB, missed" in text and "4.9 to 5.3 A/A, missed" in text and "+290.0 mV" in text


def test_limits_come_from_the_specification():
    found = crossings.limits()
    assert found["gain_max"] == ("≥ 12 dB", 12, None)
    assert found["mirror_ratio"] == ("4.75 to 5.25 A/A", 4.75, 5.25)
    assert found["pair_vbe_mismatch"] == ("σ ≤ 2.12 mV", None, 2.12)
    assert found["peaking, wired"] == found["peaking"]


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.limits(tmp_path)
