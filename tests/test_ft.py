# ------------------------------------------------------------------
# test_ft.py    fT hand values against the simulated |h21| sweep
# ------------------------------------------------------------------

import math

import pytest

from aloft_cells.analysis import ft
from aloft_cells.analysis.spice import SimulationError
from conftest import CASES

CASE = CASES / "ft"

# Nx=1, 1.2 V, 27 C: the peak is searched, then 0.3 to 1.0 of its current is swept
NX, VCE, TEMP = 1, 1.2, 27
FRACTIONS = (0.3, 0.5, 0.7, 1.0)

# complete.txt is the output ft.simulate kept for Nx=1, 1.2 V, 27 C at 2.5 mA.
# Each other case is a copy with one line removed or garbled.
BROKEN = {
    "no_ft.txt":        "the AC sweep ended at 10 GHz, so the measure failed",
    "garbled_ft.txt":   "letter O inside the measured frequency",
    "no_gm.txt":        "gm line removed",
    "garbled_gm.txt":   "letter l inside the gm value",
    "no_cbex.txt":      "cbex line removed, so Cpi is incomplete",
    "no_cbep.txt":      "cbep line removed, so Cmu is incomplete",
    "no_rci.txt":       "rci removed from the model card",
    "garbled_rcx.txt":  "letter l inside the rcx value",
    "no_card.txt":      "showmod block removed",
}


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ft")
    best, _ = ft.peak(NX, VCE, TEMP, folder)
    band = ft.sweep(NX, VCE, TEMP, [fraction * best.ic for fraction in FRACTIONS[:-1]], folder) + [best]
    return best, band, folder


# ------------------------------------------------------------------
# Hand value against the sweep
# ------------------------------------------------------------------

def test_series_term_agrees_with_the_sweep_around_the_peak(swept):
    best, band, _ = swept
    assert 1e-3 < best.ic < 5e-3
    assert len(ft.in_band(band, best.ic)) == len(FRACTIONS)
    ratio, current = ft.compare_points(band)
    assert abs(ratio - 1) <= ft.TOLERANCE
    assert current in [point.ic for point in band]


@pytest.mark.parametrize("factor", [0.5, 2.0])
@pytest.mark.parametrize("index", [0, len(FRACTIONS) - 1])
def test_half_or_double_the_sweep_fails(swept, factor, index):
    _, band, _ = swept
    simulated = [point.ft_simulated for point in band]
    hand = list(simulated)
    hand[index] = factor * simulated[index]
    with pytest.raises(ft.Disagreement) as caught:
        ft.compare([point.ic for point in band], hand, simulated)
    assert caught.value.current == band[index].ic
    assert caught.value.ratio == pytest.approx(factor)


@pytest.mark.parametrize("ratio, passes", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_tolerance_edge(ratio, passes):
    currents, simulated = [1e-3, 2e-3], [400e9, 400e9]
    hand = [400e9, ratio * 400e9]
    if passes:
        assert ft.compare(currents, hand, simulated) == (pytest.approx(ratio), 2e-3)
    else:
        with pytest.raises(ft.Disagreement):
            ft.compare(currents, hand, simulated)


@pytest.mark.parametrize("hand, worst", [([320e9, 380e9, 410e9], 0.8), ([190e9, 380e9, 410e9], 0.475)])
def test_worst_current_in_either_order(hand, worst):
    currents, simulated = [1e-3, 2e-3, 3e-3], [400e9, 400e9, 400e9]
    for order in (slice(None), slice(None, None, -1)):
        arguments = currents[order], hand[order], simulated[order]
        if abs(worst - 1) <= ft.TOLERANCE:
            ratio, current = ft.compare(*arguments)
        else:
            with pytest.raises(ft.Disagreement) as caught:
                ft.compare(*arguments)
            ratio, current = caught.value.ratio, caught.value.current
        assert ratio == pytest.approx(worst) and current == 1e-3


@pytest.mark.parametrize("values, index", [([1, 3, 2], 1), ([2, 3, 1], 1), ([2, 1, 4, 3], 2), ([3, 4, 1, 2], 1)])
def test_peak_is_found_in_either_order(values, index):
    assert ft.inner_peak(values) == index


@pytest.mark.parametrize("values", [[1, 2, 3], [3, 2, 1], [5], []])
def test_peak_at_the_grid_end_raises(values):
    with pytest.raises(SimulationError):
        ft.inner_peak(values)


def test_fastest_point_in_either_order(swept):
    _, band, _ = swept
    best = max(band, key=lambda point: point.ft_simulated)
    assert ft.fastest(band) is best and ft.fastest(band[::-1]) is best


@pytest.mark.parametrize("currents, hand, simulated", [
    ([], [], []),
    ([1e-3, 2e-3], [400e9], [400e9, 400e9]),
    ([1e-3], [math.nan], [400e9]),
    ([1e-3], [400e9], [0.0]),
    ([1e-3], [-400e9], [400e9]),
    ([1e-3], [400e9], [None]),
])
def test_comparison_without_usable_values_raises(currents, hand, simulated):
    with pytest.raises(SimulationError):
        ft.compare(currents, hand, simulated)


# ------------------------------------------------------------------
# Readback of saved ngspice output
# ------------------------------------------------------------------

def close(value):
    return pytest.approx(value, rel=1e-6, abs=0)


def test_complete_output_is_read():
    point = ft.read((CASE / "complete.txt").read_text(), NX, VCE)
    assert point.temp == 27
    assert point.gm == close(5.694861e-02)
    assert point.cpi == close(1.541883e-14)
    assert point.cmu == close(3.890437e-16 + 3.559467e-31 + 8.797676e-16)
    assert (point.re, point.rc, point.nf) == (close(28.52), close(52 + 51.6), close(1.018))
    assert point.ft_simulated == close(4.210905e+11)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_output_raises(name):
    text = (CASE / name).read_text()
    with pytest.raises(SimulationError):
        ft.read(text, NX, VCE)


def test_bench_without_a_parameter_raises():
    with pytest.raises(SimulationError):
        ft.deck(NX, VCE, TEMP, 5e-6, bench=CASE / "bench_without_ib.sp")


def test_missing_bench_raises(tmp_path):
    with pytest.raises(SimulationError):
        ft.deck(NX, VCE, TEMP, 5e-6, bench=tmp_path / "absent.sp")


# ------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------

def test_formulas_against_numbers_worked_by_hand():
    point = ft.Point(nx=1, vce=1.2, temp=27, ic=2e-3, ib=5e-6, vbe=0.86, gm=0.05, cpi=15e-15, cmu=1e-15,
                     cbep=0.7e-15, cbcp=1e-15, csub=2e-14, rise=30, re=30, rc=100, nf=1, ft_simulated=400e9)
    assert point.ft_intrinsic == pytest.approx(497.36e9, rel=1e-4)
    assert point.ft_series == pytest.approx(353.68e9, rel=1e-4)


def test_resistances_scale_with_temperature_in_kelvin():
    card = {"re": 28.52, "rcx": 52, "rci": 51.6, "xre": -0.42, "xrcx": 0.245, "xrci": 0, "tnom": 27}
    assert ft.series_resistances(card, 27) == (pytest.approx(28.52), pytest.approx(103.6))
    scale = 398.15 / 300.15
    assert ft.series_resistances(card, 125) == (pytest.approx(28.52 * scale ** -0.42),
                                                pytest.approx(52 * scale ** 0.245 + 51.6))


def test_gm_follows_ic_over_vt_at_low_current(tmp_path):
    point = ft.simulate(NX, 20e-6, VCE, TEMP, tmp_path)
    thermal = 1.380649e-23 * (TEMP + ft.KELVIN + point.rise) / 1.602176634e-19
    assert point.gm == pytest.approx(point.ic / (point.nf * thermal), rel=0.02)
    assert point.gm == pytest.approx(point.ic / thermal, rel=0.04)


def test_capacitance_choice_with_the_series_parts_removed(swept):
    best, _, folder = swept
    stripped = ft.altered(NX, best.ic, VCE, TEMP, folder)
    ft.compare_points([stripped], ft.CAPACITANCE_TOLERANCE, lambda point: point.ft_intrinsic)
    without_cbep = stripped.gm / (2 * math.pi * (stripped.cpi + stripped.cmu - stripped.cbep))
    with pytest.raises(ft.Disagreement):
        ft.compare([stripped.ic], [without_cbep], [stripped.ft_simulated], ft.CAPACITANCE_TOLERANCE)
