# ------------------------------------------------------------------
# test_budgets.py   driver budgets against hand values and simulation
# ------------------------------------------------------------------

import dataclasses
import math

import pytest

from aloft_cells.analysis import budgets
from aloft_cells.analysis.characterise import UnitDataError

SATURATION = 1e-17


class Ideal(budgets.Units):
    """Exponential VBE, fixed mismatch and an ideal mirror, so every term has a closed form."""

    def __init__(self, temp=27.0, sigma=4e-3, coefficient=2.0, ratio=1.0):
        self.vt = budgets.thermal_voltage(temp)
        self.sigma, self.coefficient, self.ratio = sigma, coefficient, ratio

    def vbe(self, current, corner):
        return self.vt * math.log(current / SATURATION)

    def vbe_sigma(self, current):
        return self.sigma

    def mirror_ratio(self, length, corner, drain):
        return self.ratio

    def rppd_coefficient(self):
        return self.coefficient


PLAN = budgets.Plan()


def test_offset_terms_match_hand_values():
    units = Ideal()
    found = budgets.offset(units, PLAN, "tt")
    side, vt = PLAN.i1 / 2, units.vt
    share = 1 / (1 + math.exp(-PLAN.steering / vt))
    impedance = vt / side + PLAN.re1
    assert found.share == pytest.approx(share, rel=1e-6)
    assert found.terms["input pair"] == pytest.approx(4e-3 / math.sqrt(48), rel=1e-6)
    assert found.terms["stage-1 loads"] == pytest.approx(side * impedance * 0.02 / math.sqrt(60), rel=1e-6)
    assert found.terms["input degeneration"] == pytest.approx(side * PLAN.re1 * 0.02 / math.sqrt(40), rel=1e-6)
    steering = math.sqrt(2) * side * share * (1 - share) * math.sqrt(2) * 0.1 * impedance / share
    assert found.terms["steering devices"] == pytest.approx(steering, rel=1e-3)
    assert found.gain1 == pytest.approx(share / impedance * PLAN.rc1, rel=1e-6)


def test_offset_misses_just_past_each_target():
    found = budgets.Offset("tt", 0.96, 37.0, 5.0, {"one": 0.701e-3}, 0.2e-3)
    assert found.misses() == ["offset sigma 0.70 mV > 0.70 mV"]
    found = budgets.Offset("tt", 0.96, 37.0, 5.0, {"one": 0.699e-3}, 0.201e-3)
    assert len(found.misses()) == 1 and "systematic" in found.misses()[0]
    assert budgets.Offset("tt", 0.96, 37.0, 5.0, {"one": 0.699e-3}, 0.199e-3).misses() == []


def test_vce_and_headroom_just_past_their_limits():
    nodes = {"stage-1 tail drain": 0.799}
    found = budgets.Levels("slow_cold", "maximum", "lowest", nodes, {"dump device": 1.501, "input pair": 1.499})
    assert found.misses(check_headroom=True) == ["VCE of the dump device 1.50 V > 1.5 V", "stage-1 tail drain 0.80 V < 0.8 V"]
    assert found.misses(check_headroom=False) == ["VCE of the dump device 1.50 V > 1.5 V"]
    nodes = {"stage-1 tail drain": 0.801}
    assert budgets.Levels("tt", "maximum", "nominal", nodes, {"input pair": 1.499}).misses(True) == []


def test_supply_current_just_past_the_limit():
    assert budgets.Currents("tt", {"a": 6e-3, "b": 6.001e-3}).misses() == ["supply current 12.00 mA > 12 mA"]
    assert budgets.Currents("tt", {"a": 6e-3, "b": 5.999e-3}).misses() == []


def test_currents_follow_the_mirror_ratio():
    found = budgets.currents(Ideal(ratio=1.1), PLAN, "tt")
    assert found.branches["stage-1 tail"] == pytest.approx(3.3e-3)
    assert found.branches["stage-2 tail"] == pytest.approx(6.6e-3)
    assert found.total == pytest.approx(10.5e-3)


def test_levels_follow_the_plan():
    units = Ideal()
    found = budgets.levels(units, PLAN, "tt")
    vdd = 3.3
    assert found.nodes["input-pair bases"] == pytest.approx(vdd - 1.2)
    assert found.nodes["outputs"] == pytest.approx(vdd - 3e-3 * 100)
    assert found.vce["dump device"] == pytest.approx(vdd - found.nodes["steering emitters"])
    lowest = budgets.levels(units, PLAN, "tt", common_mode="lowest")
    assert lowest.nodes["stage-1 tail drain"] == pytest.approx(found.nodes["stage-1 tail drain"] - 0.1)


def test_report_flags_the_planned_steering_hot():
    text, flagged = budgets.report(budgets.Measured(), PLAN, ["tt", "slow_hot"])
    assert any(line.startswith("slow_hot: offset sigma") for line in flagged)
    wider = dataclasses.replace(PLAN, steering=0.19, steering_min=-0.19)
    assert budgets.offset(budgets.Measured(), wider, "slow_hot").terms["steering devices"] < 0.1e-3


@pytest.mark.parametrize("points", [[(1.0, 10.0), (2.0, 20.0), (4.0, 40.0)], [(4.0, 40.0), (1.0, 10.0), (2.0, 20.0)]])
def test_interpolation_in_either_order(points):
    assert budgets._interpolate(points, 3.0) == pytest.approx(30.0)
    assert budgets._interpolate(points, 5.0) == pytest.approx(50.0)
    assert budgets._interpolate(points, 0.5) == pytest.approx(5.0)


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


def test_missing_unit_data_fails(tmp_path):
    with pytest.raises(UnitDataError):
        budgets.Measured(tmp_path / "absent.json")


def test_measured_corner_missing_fails():
    with pytest.raises(KeyError):
        budgets.Measured().vbe(100e-6, "nokit_corner")
    with pytest.raises(KeyError):
        budgets.Measured().mirror_ratio(0.7, "tt", 1.5)


def test_offset_budget_against_monte_carlo(tmp_path):
    budget, simulated, gain = budgets.offset_against_monte_carlo(budgets.Measured(), PLAN, tmp_path, samples=100)
    assert 4 < gain < 6
    budgets.agree(budget, simulated, "input offset")


def test_current_budget_against_operating_point(tmp_path):
    for name, (budget, simulated) in budgets.currents_against_operating_point(budgets.Measured(), PLAN, tmp_path).items():
        budgets.agree(budget, simulated, name, 0.05)


def test_steering_budget_against_monte_carlo(tmp_path):
    budget, simulated = budgets.steering_against_monte_carlo(budgets.Measured(), PLAN, tmp_path, "slow_hot", samples=200)
    budgets.agree(budget, simulated, "steering")
