# ------------------------------------------------------------------
# test_budgets.py   driver budgets against hand values and simulation
# ------------------------------------------------------------------

import dataclasses
import math

import pytest

from aloft_cells.analysis import budgets, characterise, spice
from aloft_cells.analysis.characterise import UnitDataError
from conftest import CASES

SATURATION = 1e-17
GRID = [step * 1e-3 for step in range(-250, 251)]


def ideal_curve(temp, tail=2e-3, shift=0.0):
    """The exponential pair: every figure of a steering curve in closed form, on a 1 mV grid."""
    vt = budgets.thermal_voltage(temp)
    shares = [1 / (1 + math.exp(-(voltage - shift) / vt)) for voltage in GRID]
    dumps = [1 - share for share in shares]
    return budgets.SteeringCurve(tuple(GRID), tuple(shares), tuple(dumps), tuple(shares),
                                 tuple(vt * math.log(share * tail / SATURATION) for share in shares),
                                 tuple(shares), tuple(dumps), tuple(vt / tail for _ in GRID), tuple(dumps),
                                 tuple(vt / tail for _ in GRID), tail)


class Ideal(budgets.Units):
    """Exponential VBE, fixed mismatch and an ideal mirror, so every term has a closed form."""

    def __init__(self, sigma=4e-3, coefficient=2.0, ratio=1.0, shifts=None):
        self.sigma, self.coefficient, self.ratio = sigma, coefficient, ratio
        self.shifts = shifts or {}

    def vbe(self, current, corner):
        return budgets.thermal_voltage(spice.corner(corner).temp) * math.log(current / SATURATION)

    def pair_sigma(self, current, corner):
        return self.sigma

    def steering(self, nx, corner):
        key = (spice.corner(corner).temp, self.shifts.get(corner, 0.0) / nx)
        if key not in CURVES:
            CURVES[key] = ideal_curve(key[0], shift=key[1])
        return CURVES[key]

    def mirror_ratio(self, length, corner, drain):
        return self.ratio

    def rppd_coefficient(self):
        return self.coefficient


PLAN = budgets.Plan()
CURVES = {}

# std(exp(x)) / sigma for x ~ N(0, sigma^2), sigma = sqrt(2) 0.1: the difference of two 10 % areas
LOGNORMAL = math.sqrt(math.exp(0.02) * (math.exp(0.02) - 1)) / math.sqrt(0.02)


def share(voltage, temp=27.0):
    return 1 / (1 + math.exp(-voltage / budgets.thermal_voltage(temp)))


# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------

def test_offset_terms_match_hand_values():
    found = budgets.offset(Ideal(), PLAN, "tt")
    side1, side2, vt = PLAN.i1 / 2, PLAN.i2 / 2, budgets.thermal_voltage(27.0)
    steered = share(PLAN.steering)
    impedance = vt / side1 + PLAN.re1
    gain1 = steered / impedance * PLAN.rc1
    stage2 = 1 / (vt / side2 + PLAN.re2)
    resistor = 0.02
    assert found.share == pytest.approx(steered, rel=1e-6)
    assert found.impedance == pytest.approx(impedance, rel=1e-4)
    assert found.gain1 == pytest.approx(gain1, rel=1e-4)
    expected = {
        "input pair": 4e-3 / math.sqrt(96),
        "stage-1 loads": side1 * impedance * resistor / math.sqrt(60),
        "input degeneration": side1 * PLAN.re1 * resistor / math.sqrt(40),
        "steering devices": 2 * side1 * (1 - steered) * 0.1 * impedance * LOGNORMAL,
        "stage 2": 4e-3 / math.sqrt(12) / gain1,
        "stage-2 loads": side2 * resistor / math.sqrt(60) / (stage2 * gain1),
        "stage-2 degeneration": side2 * PLAN.re2 * resistor / math.sqrt(40) / gain1,
    }
    for name, value in expected.items():
        assert found.terms[name] == pytest.approx(value, rel=2e-3), name


def test_steering_spread_of_the_exponential_pair():
    curve = ideal_curve(27.0)
    for voltage in (-0.1, 0.0, 0.0905, 0.19):
        expected = math.sqrt(2) * share(voltage) * (1 - share(voltage))
        assert curve.spread(voltage, 1e-4) / 1e-4 == pytest.approx(expected, rel=1e-3)


def test_steering_spread_keeps_the_exponential_tail():
    # far into steering the dump current is lognormal in the area spread
    curve = ideal_curve(27.0)
    expected = math.sqrt(2) * (1 - share(0.19)) * 0.1 * LOGNORMAL
    assert curve.spread(0.19, 0.1) == pytest.approx(expected, rel=2e-3)


def _offset(corner, sigma, steering=0.05e-3, systematic=0.1e-3):
    terms = {"input pair": math.sqrt(sigma ** 2 - steering ** 2), "steering devices": steering}
    return budgets.Offset(corner, 0.99, 0.99, 30.0, 5.0, terms, systematic)


@pytest.mark.parametrize("corner, sigma, misses", [
    ("tt", 0.701e-3, 1), ("tt", 0.699e-3, 0), ("slow_hot", 0.751e-3, 1), ("slow_hot", 0.749e-3, 0),
    ("fast_cold", 0.9e-3, 0)])
def test_offset_sigma_just_past_each_target(corner, sigma, misses):
    found = _offset(corner, sigma).misses()
    assert len(found) == misses
    assert all(line.startswith("offset sigma") for line in found)


@pytest.mark.parametrize("systematic, misses", [(0.101e-3, 1), (0.099e-3, 0), (-0.101e-3, 1)])
def test_systematic_just_past_its_target(systematic, misses):
    assert len(_offset("tt", 0.5e-3, systematic=systematic).misses()) == misses


@pytest.mark.parametrize("steering, misses", [(0.101e-3, 1), (0.099e-3, 0)])
def test_steering_term_just_past_its_limit(steering, misses):
    found = _offset("slow_hot", 0.5e-3, steering=steering).misses()
    assert len(found) == misses and all(line.startswith("steering term") for line in found)


def test_steering_curves_of_another_tail_are_refused():
    with pytest.raises(ValueError, match="2 mA a side"):
        budgets.offset(Ideal(), dataclasses.replace(PLAN, ratio1=30), "tt")


# ------------------------------------------------------------------
# Gain range and the minimum-gain bound
# ------------------------------------------------------------------

def test_gain_range_by_hand():
    found = budgets.gain_range(Ideal(), PLAN, "slow_hot")
    assert found.db == pytest.approx(20 * math.log10(share(0.19, 125) / share(-0.1, 125)), rel=1e-4)


@pytest.mark.parametrize("db, misses", [(22.01, 0), (21.99, 1)])
def test_range_just_past_22_db(db, misses):
    assert len(budgets.Range("tt", 1.0, 10 ** (-db / 20)).misses()) == misses


def test_minimum_gain_steering_must_lie_below_the_maximum():
    with pytest.raises(ValueError):
        budgets.gain_range(Ideal(), dataclasses.replace(PLAN, steering_min=0.19), "tt")


def test_minimum_gain_bound_by_hand():
    vt = budgets.thermal_voltage(125.0)
    level = share(0.19, 125) * 10 ** (-22 / 20)
    expected = -vt * math.log(1 / level - 1)
    assert budgets.minimum_gain_bound(ideal_curve(125.0), 0.19) == pytest.approx(expected, abs=2e-5)


def test_bound_outside_the_curve_fails():
    with pytest.raises(ValueError):
        budgets.minimum_gain_bound(ideal_curve(27.0, shift=-0.2), 0.19)
    with pytest.raises(ValueError):
        ideal_curve(27.0).at("fraction", 0.26)


@pytest.mark.parametrize("worst", ["tt", "passive_fast"])
def test_bound_takes_the_worst_corner_first_or_last(worst):
    # a shifted curve needs more negative steering for the same range
    units = Ideal(shifts={worst: -0.08})
    found = budgets.bounds(units, PLAN)
    assert list(found) == list(budgets.RANGE_CORNERS)
    assert budgets.worst_corner(found, largest=False)[0] == worst


@pytest.mark.parametrize("values, largest, expected", [
    ({"tt": 1.0, "slow_hot": 2.0}, True, ("slow_hot", 2.0)), ({"slow_hot": 2.0, "tt": 1.0}, True, ("slow_hot", 2.0)),
    ({"tt": 1.0, "slow_hot": 2.0}, False, ("tt", 1.0)), ({"slow_hot": 2.0, "tt": 1.0}, False, ("tt", 1.0))])
def test_worst_corner_in_either_order(values, largest, expected):
    assert budgets.worst_corner(values, largest) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(ValueError):
        budgets.worst_corner({}, largest=True)


# ------------------------------------------------------------------
# Quad Nx and unit counts
# ------------------------------------------------------------------

def test_maximum_gain_bound_by_hand():
    # at slow_hot the term is 2 side (1 - s) 0.1 Z, Z = VT / side + RE1
    side, vt = PLAN.i1 / 2, budgets.thermal_voltage(125.0)
    impedance = vt / side + PLAN.re1
    level = 1 - budgets.STEERING_TERM_LIMIT / (2 * side * 0.1 * impedance * LOGNORMAL)
    expected = vt * math.log(level / (1 - level))
    units = Ideal()
    assert budgets.maximum_gain_bound(units, dataclasses.replace(PLAN, steering=0.1)) == pytest.approx(expected, abs=2e-4)
    assert budgets.maximum_gain_bound(units, dataclasses.replace(PLAN, steering=0.24)) == 0.24


def test_maximum_gain_bound_past_the_curve_is_none():
    assert budgets.maximum_gain_bound(Ideal(shifts={"slow_hot": 0.3}), PLAN) is None


def _quad(nx, steering=0.2, dump=1.2, junction=0.0):
    return budgets.Quad(nx, budgets.COLLECTOR_CAPACITANCE[nx], ("slow_hot", -0.1), ("slow_hot", -0.09),
                        ("slow_hot", 0.2e-3), steering, -0.1, ("slow_cold, maximum gain", dump), ("tt", junction))


@pytest.mark.parametrize("field, value, misses", [
    ("dump", 1.501, 1), ("dump", 1.499, 0), ("junction", 0.101, 1), ("junction", 0.099, 0), ("steering", None, 1)])
def test_quad_misses_just_past_each_limit(field, value, misses):
    assert len(_quad(2, **{field: value}).misses()) == misses


@pytest.mark.parametrize("order", [1, -1])
def test_quad_choice_takes_the_least_capacitance_that_misses_nothing(order):
    rows = [_quad(1, steering=None), _quad(2, dump=1.6), _quad(4), _quad(8)][::order]
    assert budgets.choose_quad(rows).nx == 4
    assert budgets.choose_quad([_quad(1, steering=None)]) is None


def test_least_input_units_meet_the_targets_and_two_fewer_do_not():
    units = Ideal(sigma=6e-3)
    found = budgets.least_input_units(units, PLAN, 12)
    assert found is not None

    def misses(count):
        trial = dataclasses.replace(PLAN, units1=count, units2=12)
        return any(budgets.offset(units, trial, corner).misses() for corner in budgets.SIGMA_TARGETS)

    assert not misses(found) and misses(found - 2)
    assert budgets.least_input_units(Ideal(sigma=60e-3), PLAN, 12) is None


@pytest.mark.parametrize("table, expected", [
    ({8: 104, 12: 86, 16: 78}, (86, 12)), ({16: 78, 12: 86, 8: 104}, (86, 12)),
    ({8: 104, 12: None, 16: 78}, (104, 8)), ({16: 78, 12: None, 8: 104}, (104, 8)),
    ({8: None, 12: None}, None)])
def test_counts_keep_the_planned_stage_2_count_when_they_can(table, expected):
    assert budgets.choose_counts(table, 12) == expected


# ------------------------------------------------------------------
# Levels and currents
# ------------------------------------------------------------------

def test_vce_headroom_and_junction_just_past_their_limits():
    nodes = {"stage-1 tail drain": 0.799, "load-side steering bases": 3.0, "stage-1 outputs": 2.899}
    found = budgets.Levels("slow_cold", "maximum", "lowest", nodes, {"dump device": 1.501, "input pair": 1.499})
    assert found.misses(check_headroom=True) == ["VCE of the dump device 1.501 V > 1.5 V",
                                                 "load-side base-collector +0.101 V > 0.1 V",
                                                 "stage-1 tail drain 0.799 V < 0.8 V"]
    nodes = {"stage-1 tail drain": 0.801, "load-side steering bases": 3.0, "stage-1 outputs": 2.901}
    assert budgets.Levels("tt", "maximum", "nominal", nodes, {"input pair": 1.499}).misses(True) == []


def test_supply_current_just_past_the_limit():
    assert budgets.Currents("tt", {"a": 6e-3, "b": 6.001e-3}).misses() == ["supply current 12.001 mA > 12 mA"]
    assert budgets.Currents("tt", {"a": 6e-3, "b": 5.999e-3}).misses() == []


def test_currents_follow_the_mirror_ratio():
    found = budgets.currents(Ideal(ratio=1.1), PLAN, "tt")
    assert found.branches["stage-1 tail"] == pytest.approx(4.4e-3)
    assert found.branches["stage-2 tail"] == pytest.approx(6.6e-3)
    assert found.total == pytest.approx(11.6e-3)


def test_levels_follow_the_plan():
    units = Ideal()
    found = budgets.levels(units, PLAN, "tt")
    vdd, steered = 3.3, share(PLAN.steering)
    assert found.nodes["stage-1 outputs"] == pytest.approx(vdd - steered * 2e-3 * 150)
    assert found.nodes["input-pair bases"] == pytest.approx(vdd - 1.2)
    assert found.nodes["outputs"] == pytest.approx(vdd - 3e-3 * 100)
    assert found.vce["dump device"] == pytest.approx(vdd - found.nodes["steering emitters"])
    assert found.junction == pytest.approx(PLAN.steering / 2 - 0.4 + steered * 0.3)
    lowest = budgets.levels(units, PLAN, "tt", common_mode="lowest")
    assert lowest.nodes["stage-1 tail drain"] == pytest.approx(found.nodes["stage-1 tail drain"] - 0.1)


# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

@pytest.mark.parametrize("points", [[(1.0, 10.0), (2.0, 20.0), (4.0, 40.0)], [(4.0, 40.0), (1.0, 10.0), (2.0, 20.0)]])
def test_interpolation_in_either_order(points):
    assert budgets._interpolate(points, 3.0) == pytest.approx(30.0)
    assert budgets._interpolate(points, 5.0) == pytest.approx(50.0)
    assert budgets._interpolate(points, 0.5) == pytest.approx(5.0)


@pytest.mark.parametrize("voltage, expected", [(0.2271, 0.228), (0.227, 0.227), (-0.1449, -0.145)])
def test_millivolt_rounding_keeps_the_safe_side(voltage, expected):
    rounded = budgets.millivolts_down(voltage) if voltage < 0 else budgets.millivolts_up(voltage)
    assert rounded == pytest.approx(expected)


def test_rppd_size_holds_resistance_and_area():
    width, length = budgets.rppd_size(150.0, 60.0)
    assert width * length == pytest.approx(60.0)
    assert (budgets.RPPD_SHEET * length + budgets.RPPD_HEADS) / width == pytest.approx(150.0)


def test_rppd_constants_fit_the_committed_nominal_pairs():
    for pair in characterise.load()["rppd"]["pairs"]:
        width = pair["width_um"]
        assert budgets.RPPD_SHEET + budgets.RPPD_HEADS / width == pytest.approx(pair["nominal_ohm"], rel=0.005)


@pytest.mark.parametrize("budget, simulated, passes", [(1.0, 1.29, True), (1.0, 1.31, False), (1.0, 0.71, True),
                                                      (1.0, 0.69, False), (1.0, 2.0, False), (2.0, 1.0, False)])
def test_agreement_just_inside_and_past_the_tolerance(budget, simulated, passes):
    if passes:
        assert budgets.agree(budget, simulated, "case") == pytest.approx(simulated / budget)
    else:
        with pytest.raises(budgets.Disagreement):
            budgets.agree(budget, simulated, "case")


@pytest.mark.parametrize("budget, simulated", [(0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf")), (-1.0, -1.0)])
def test_agreement_refuses_unreadable_values(budget, simulated):
    with pytest.raises(budgets.Disagreement):
        budgets.agree(budget, simulated, "case")


# ------------------------------------------------------------------
# Measured unit data
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["absent.json", "garbled.json", "empty.json", "unit_pair_no_slow_hot.json",
                                  "steering_fraction_falling.json", "unit_vbe_no_fast_hot_low.json"])
def test_missing_or_garbled_unit_data_fails(name):
    with pytest.raises(UnitDataError):
        budgets.Measured(CASES / "characterise" / name)


def test_measured_corner_missing_fails():
    units = budgets.Measured()
    with pytest.raises(KeyError):
        units.vbe(100e-6, "nokit_corner")
    with pytest.raises(KeyError):
        units.pair_sigma(20e-6, "slow_cold")
    with pytest.raises(KeyError):
        units.steering(3, "tt")
    with pytest.raises(KeyError):
        units.mirror_ratio(0.7, "tt", 1.5)


def test_committed_budget_misses_nothing():
    text, flagged, plan = budgets.report(budgets.Measured(), PLAN)
    assert flagged == [] and text.endswith("flagged: none")
    for corner in budgets.SIGMA_TARGETS:
        assert budgets.offset(budgets.Measured(), plan, corner).sigma <= budgets.SIGMA_TARGETS[corner]


def test_planned_steering_misses_the_range_hot():
    found = budgets.gain_range(budgets.Measured(), PLAN, "slow_hot")
    assert found.misses()


# ------------------------------------------------------------------
# Short second simulations
# ------------------------------------------------------------------

def test_offset_budget_against_monte_carlo(tmp_path):
    plan = dataclasses.replace(PLAN, units1=24)
    budget, simulated, gain = budgets.offset_against_monte_carlo(budgets.Measured(), plan, tmp_path, "tt", samples=40)
    assert 4 < gain < 7
    budgets.agree(budget, simulated, "input offset")


def test_current_budget_against_operating_point(tmp_path):
    for name, (budget, simulated) in budgets.currents_against_operating_point(budgets.Measured(), PLAN, tmp_path).items():
        budgets.agree(budget, simulated, name, 0.05)


@pytest.mark.parametrize("corner", ["tt", "slow_hot"])
def test_steering_budget_against_monte_carlo(tmp_path, corner):
    plan = dataclasses.replace(PLAN, steering=0.227)
    budget, simulated = budgets.steering_against_monte_carlo(budgets.Measured(), plan, tmp_path, corner, samples=100)
    budgets.agree(budget, simulated, "steering")


def test_driver_plan_takes_the_committed_sizes():
    from aloft_cells.driver.sizes import SIZES

    plan = budgets.driver_plan()
    assert (plan.units1, plan.units2, plan.quad_nx) == (SIZES.input_pair.units, SIZES.stage2_pair.units, SIZES.quad_nx)
    assert (plan.ratio1, plan.ratio2, plan.rc2) == (SIZES.tail1, SIZES.tail2, SIZES.load2.resistance)
    # four 14 um segments of 0.59 um per leg of the 4 ohm degeneration
    assert plan.degeneration1_area == pytest.approx(4 * 14.0 * 0.59)
