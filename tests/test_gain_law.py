# ------------------------------------------------------------------
# test_gain_law.py   gain at the middle of the law by hand
# ------------------------------------------------------------------

import math

import pytest

from aloft_cells.analysis import budgets, gain_law
from aloft_cells.analysis.spice import SimulationError
from aloft_cells.driver import law_plot
from aloft_cells.driver.sizes import SIZES
from conftest import CASES

LOGS = CASES / "gain_law"


def curve(voltages, shares):
    flat = tuple(0.5 for _ in voltages)
    return budgets.SteeringCurve(tuple(voltages), flat, flat, tuple(shares), flat, flat, flat, flat, flat, flat, 2e-3)


LINEAR = curve((-0.25, 0.0, 0.25), (0.0, 0.5, 1.0))


def test_hand_value_by_hand():
    # shares 0.6 at +50 mV and 0.9 at +200 mV: 20 log10(0.6 / 0.9) = -3.52 dB
    found = gain_law.hand_middle(LINEAR, 15.0, 0.2, 0.05)
    assert found == pytest.approx(15.0 + 20 * math.log10(0.6 / 0.9))


def test_top_past_the_curve_is_read_at_its_end():
    assert gain_law.hand_middle(LINEAR, 15.0, 0.4, 0.0) == pytest.approx(15.0 + 20 * math.log10(0.5))


@pytest.mark.parametrize("middle, top", [(0.1, 0.05), (0.1, 0.1)])
def test_a_law_running_the_wrong_way_fails(middle, top):
    with pytest.raises(gain_law.LawError, match="wrong way"):
        gain_law.hand_middle(LINEAR, 15.0, top, middle)


def test_middle_below_the_curve_fails():
    with pytest.raises(gain_law.LawError, match="outside"):
        gain_law.hand_middle(LINEAR, 15.0, 0.2, -0.3)


def test_no_load_share_fails():
    with pytest.raises(gain_law.LawError, match="load share"):
        gain_law.hand_middle(LINEAR, 15.0, 0.2, -0.25)


@pytest.mark.parametrize("bench, hand", [(10.0, 11.5), (11.5, 10.0), (10.0, 8.5)])
def test_agreement_at_the_tolerance(bench, hand):
    assert gain_law.agrees(bench, hand)


@pytest.mark.parametrize("bench, hand", [(10.0, 11.51), (11.51, 10.0), (10.0, 10.0 - 6.02)])
def test_disagreement_just_past_the_tolerance(bench, hand):
    assert not gain_law.agrees(bench, hand)


def test_reading_a_run():
    found = gain_law.read((LOGS / "tt.txt").read_text())
    assert set(found) == set(gain_law.NEEDED)


@pytest.mark.parametrize("case, error", [("missing_steering.txt", gain_law.LawError),
                                         ("garbled_gain.txt", SimulationError)])
def test_reading_a_broken_run_fails(case, error):
    with pytest.raises(error):
        gain_law.read((LOGS / case).read_text())


def test_a_sim_folder_without_every_corner_fails(tmp_path):
    folder = tmp_path / "spec" / "gain_law" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((LOGS / "tt.txt").read_text())
    with pytest.raises(SimulationError, match="slow_hot, fast_cold"):
        gain_law.logs(tmp_path)


def test_committed_run_agrees_with_the_measured_quad():
    figures = gain_law.read((LOGS / "tt.txt").read_text())
    bench, hand = gain_law.compare(figures, budgets.Measured().steering(SIZES.quad_nx, "tt"))
    assert gain_law.agrees(bench, hand)


# ------------------------------------------------------------------
# Law points for the design sheet's plot
# ------------------------------------------------------------------

def test_law_points_of_a_run():
    points = law_plot.law((LOGS / "tt.txt").read_text())
    assert len(points) == 25 and points[0][0] == 0 and points[-1][0] == pytest.approx(1.2)


def law_lines(levels):
    return "\n".join(f"law_point {level:g} {-10 + 20 * level:g}" for level in levels) + "\n"


@pytest.mark.parametrize("text", [
    law_lines([0.05 * step for step in range(24)]),
    law_lines([0.05 * step for step in range(26)]),
    law_lines([0.05 * step for step in range(24)]) + "law_point 1.2 -1.5e+0l\n",
    law_lines([0.05 * step for step in range(24)]) + "law_point 1.2\n",
    law_lines([0.05 * step for step in range(23)] + [1.2, 1.15]),
    law_lines([0.05 * step for step in range(24)] + [1.15]),
    "",
])
def test_broken_law_points_fail(text):
    with pytest.raises(law_plot.PlotError):
        law_plot.law(text)
