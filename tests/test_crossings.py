# ------------------------------------------------------------------
# test_crossings.py   reading and judging the crossing runs
# ------------------------------------------------------------------

import math
import re

import pytest

from aloft_cells.analysis import crossings
from aloft_cells.analysis.spice import sim_fault
from conftest import CASES

FOLDER = CASES / "crossings"
TURNS = {netlist: {name: (290.0, -180.0) for name in crossings.CROSSINGS} for netlist in ("c", "schematic")}


def inside(low, high):
    if low is not None and high is not None:
        return (low + high) / 2
    return low + 1 if low is not None else high / 2


def complete(changes=None):
    """A value inside its limit for every row, netlist and crossing, with some replaced."""
    bounds = crossings.limits()
    changes = changes or {}
    values = []
    for netlist, rows in crossings.expected().items():
        for row in rows:
            for name in crossings.CROSSINGS:
                value = changes.get((netlist, row, name), inside(*bounds[row][1:]))
                values.append((netlist, row, name, value, "u"))
    return values


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def test_values_are_read_with_their_crossing():
    found = crossings.read_values(FOLDER / "values.csv", "layout")
    assert ("mirror_ratio", "slow_cold", 5.30, "A/A") in found
    assert ("pair_vbe_mismatch", "passive_fast", 1.5, "mV") in found


@pytest.mark.parametrize("name", ["garbled.csv", "wrong_columns.csv", "absent.csv", "empty.csv"])
def test_bad_values_fail(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_values(FOLDER / name)


def test_values_of_the_wrong_netlist_fail():
    with pytest.raises(crossings.CrossingError, match="not the schematic"):
        crossings.read_values(FOLDER / "values.csv", "schematic")


def test_a_missing_run_fails(tmp_path):
    run = crossings.RUNS[0]
    with pytest.raises(crossings.CrossingError):
        crossings.gather(run, tmp_path)
    (tmp_path / f"{run.label}.txt").write_text("ac slow_cold: gain_db=16.1\n")
    with pytest.raises(crossings.CrossingError):
        crossings.gather(run, tmp_path)


def test_a_run_is_read_back_with_its_netlist(tmp_path):
    run = crossings.RUNS[2]
    (tmp_path / run.label / "spec").mkdir(parents=True)
    (tmp_path / run.label / "spec" / "values.csv").write_text((FOLDER / "values.csv").read_text())
    (tmp_path / f"{run.label}.txt").write_text("printed\n")
    found, text = crossings.gather(run, tmp_path)
    assert ("rc", "gain_max", "slow_cold", 16.1, "dB") in found and text == "printed\n"


PRINTED = ("ac slow_cold: gain_db=19.833, peaking_db=1.0699\n"
           "row gain_max, met: 19.83 dB (at least 12) at slow_cold\n"
           "row peaking, missed: 1.0699 dB (at most 1) at slow_cold\n")


@pytest.mark.parametrize("text, code", [(PRINTED, 1), (PRINTED.replace("missed", "met"), 0)])
def test_a_missed_limit_is_no_fault(text, code):
    assert sim_fault(text, code) is None


@pytest.mark.parametrize("text, code", [
    (PRINTED + "row vce_dc, not measured: ngspice: timestep too small\n", 1),
    ("mirror slow_cold mismatch: 2 of 40 runs failed: ngspice: singular matrix; see run.log\n" + PRINTED, 1),
    (PRINTED.replace("missed", "met"), 1),
    (PRINTED, 2),
])
def test_a_failed_run_is_a_fault(text, code):
    assert sim_fault(text, code)


def test_a_missing_row_at_one_crossing_fails():
    values = [value for value in complete() if value[:3] != ("schematic", "vce_dc", "passive_fast")]
    with pytest.raises(crossings.CrossingError, match="vce_dc"):
        crossings.collect(values)


def test_steering_is_read_at_every_crossing():
    text = "".join(f"gain_control {name}: range_db=60, steer_max_mv=300.5, steer_min_mv=-210.25\n"
                   for name in crossings.CROSSINGS)
    assert crossings.steering(text)["passive_fast"] == (300.5, -210.25)
    with pytest.raises(crossings.CrossingError):
        crossings.steering(text.replace("gain_control passive_fast", "ac passive_fast"))


# ------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------

def test_limits_come_from_the_specification():
    found = crossings.limits()
    assert found["gain_max"] == ("≥ 12 dB", 12, None)
    assert found["mirror_ratio"] == ("4.75 to 5.25 A/A", 4.75, 5.25)
    assert found["pair_vbe_mismatch"] == ("σ ≤ 2.12 mV", None, 2.12)
    assert set(found) == {row for run in crossings.RUNS for row in run.rows}


def test_a_missing_specification_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.limits(tmp_path)


def test_every_value_inside_its_limit_holds():
    assert crossings.missed(crossings.collect(complete())) == []


@pytest.mark.parametrize("netlist, row", [("c", "gain_max"), ("rc", "bandwidth"), ("schematic", "gain_range"),
                                          ("c", "mirror_ratio")])
def test_a_value_just_under_a_least_is_missed(netlist, row):
    low = crossings.limits()[row][1]
    held = crossings.collect(complete({(netlist, row, "slow_cold"): low}))
    past = crossings.collect(complete({(netlist, row, "slow_cold"): math.nextafter(low, -math.inf)}))
    assert held[row][1][netlist]["slow_cold"][3]
    assert not past[row][1][netlist]["slow_cold"][3]
    assert crossings.missed(past) == [f"{row} at slow_cold ({crossings.NETLISTS[netlist][0]})"]


@pytest.mark.parametrize("netlist, row", [("rc", "peaking"), ("schematic", "vce_transient"), ("c", "control_current"),
                                          ("c", "mirror_ratio"), ("c", "pair_vbe_mismatch")])
def test_a_value_just_over_a_largest_is_missed(netlist, row):
    high = crossings.limits()[row][2]
    held = crossings.collect(complete({(netlist, row, "passive_fast"): high}))
    past = crossings.collect(complete({(netlist, row, "passive_fast"): math.nextafter(high, math.inf)}))
    assert held[row][1][netlist]["passive_fast"][3]
    assert not past[row][1][netlist]["passive_fast"][3]


@pytest.mark.parametrize("order", [[4.90, 5.30], [5.30, 4.90]])
def test_samples_give_their_range_in_either_order(order):
    values = [value for value in complete() if value[:3] != ("c", "mirror_ratio", "slow_cold")]
    values += [("c", "mirror_ratio", "slow_cold", value, "A/A") for value in order]
    assert crossings.collect(values)["mirror_ratio"][1]["c"]["slow_cold"] == (4.90, 5.30, "A/A", False)


def test_the_worst_crossing_has_the_least_margin():
    gain = {"slow_cold": (13.0, 13.0, "dB", True), "fast_hot_low": (12.5, 12.5, "dB", True)}
    ratio = {"passive_slow": (5.2, 5.24, "A/A", True), "passive_fast": (4.77, 4.9, "A/A", True)}
    peaking = {"slow_cold": (0.9, 0.9, "dB", True), "passive_fast": (0.2, 0.2, "dB", True)}
    assert crossings.worst(gain, 12, None) == "fast_hot_low"
    assert crossings.worst(ratio, 4.75, 5.25) == "passive_slow"
    assert crossings.worst(peaking, None, 1) == "slow_cold"


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def test_report_sets_the_netlists_side_by_side():
    rows = crossings.collect(complete({("c", "gain_max", "slow_cold"): 16.1, ("rc", "gain_max", "slow_cold"): 15.2,
                                       ("schematic", "gain_max", "slow_cold"): 11.9}))
    text = crossings.report(rows, TURNS, "abc1234")
    assert re.search(r"^``gain_max``\s+\S+ 12 dB\s+16.1 u\s+15.2 u\s+11.9 u, missed$", text, flags=re.M)
    assert re.search(r"^``vce_dc``\s+\S+ 1.5 V\s+\S+ u\s+–\s+\S+ u$", text, flags=re.M)
    assert "C extraction" in text and "R+C extraction" in text and "Schematic" in text
    assert "commit abc1234" in text and "+290.0 mV" in text and "-180.0 mV" in text


def test_report_has_a_table_for_every_crossing_and_section():
    text = crossings.report(crossings.collect(complete()), TURNS, "abc1234")
    for name in crossings.CROSSINGS:
        assert f"``{name}``\n{'-' * (len(name) + 4)}\n" in text
    for title in ("Driver", "Primitives", "Worst crossing", "Gain-control steering"):
        assert f"\n{title}\n{'=' * len(title)}\n" in text
    assert "wired" not in text


def test_report_names_the_worst_crossing():
    rows = crossings.collect(complete({("schematic", "peaking", "passive_slow"): 1.2}))
    text = crossings.report(rows, TURNS, "abc1234")
    line = next(line for line in text.splitlines() if line.startswith("``peaking``") and "passive_slow" in line)
    assert "``passive_slow``, 1.2 u, missed" in line
