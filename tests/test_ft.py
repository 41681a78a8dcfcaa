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
# Each other case is a copy with one line or block removed, garbled or replaced.
BROKEN = {
    "no_ft.txt":           "crossing replaced by the failed-measure message",
    "garbled_ft.txt":      "letter O inside the measured frequency",
    "no_gm.txt":           "gm line removed",
    "garbled_gm.txt":      "letter l inside the gm value",
    "no_cbex.txt":         "cbex line removed, so Cpi is incomplete",
    "no_cbep.txt":         "cbep line removed, so Cmu is incomplete",
    "no_rci.txt":          "rci removed from the model card",
    "garbled_rcx.txt":     "letter l inside the rcx value",
    "no_card.txt":         "showmod block removed",
    "no_fx.txt":           "extrapolation frequency line removed",
    "no_h21_high.txt":     "|h21| above the extrapolation frequency removed",
    "garbled_h21_at.txt":  "letter g inside |h21| at the extrapolation frequency",
}

# |h21| in dB at 2.5 mA, and the frequencies it was read at
LOW, AT, HIGH = 27.88875, 24.89775, 21.90022
FLOW, FX, FHIGH = 1.414214e10, 2e10, 2.828427e10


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
    simulated = [point.ft_extrapolated for point in band]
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


def test_band_lies_on_the_slope(swept):
    _, band, _ = swept
    for point in band:
        assert point.fx == FX
        assert abs(point.slope - ft.SLOPE) <= ft.SLOPE_TOLERANCE
        assert point.ft_extrapolated < point.ft_crossing


@pytest.mark.parametrize("value", [ft.adopted, ft.crossing])
def test_fastest_point_in_either_order(swept, value):
    _, band, _ = swept
    best = max(band, key=value)
    assert ft.fastest(band, value) is best and ft.fastest(band[::-1], value) is best


# the crossing falls where the extrapolated value rises, so the two pick different points
@pytest.mark.parametrize("values, index, crossing", [([300e9, 350e9, 340e9], 1, 0), ([340e9, 350e9, 300e9], 1, 2)])
def test_fastest_synthetic_point_in_either_order(values, index, crossing):
    points = [sample(ft_crossing=400e9 - value / 10, h21_db=20 * math.log10(value / FX)) for value in values]
    for order in (1, -1):
        assert ft.fastest(points[::order]) is points[index]
        assert ft.fastest(points[::order], ft.crossing) is points[crossing]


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
# Extrapolation and its slope check
# ------------------------------------------------------------------

def sample(**changes):
    values = dict(nx=1, vce=1.2, temp=27, ic=2e-3, ib=5e-6, vbe=0.86, gm=0.05, cpi=15e-15, cmu=1e-15, cbep=0.7e-15,
                  cbcp=1e-15, csub=2e-14, rise=30, re=30, rc=100, nf=1, ft_crossing=420e9, fx=FX,
                  h21_db=20 * math.log10(350e9 / FX), slope=-20.0)
    return ft.Point(**(values | changes))


def test_extrapolated_ft_is_h21_times_frequency():
    assert sample().ft_extrapolated == pytest.approx(350e9, rel=1e-12)
    assert sample(fx=40e9, h21_db=20 * math.log10(8.8)).ft_extrapolated == pytest.approx(352e9, rel=1e-12)


@pytest.mark.parametrize("slope, passes", [(-20.99, True), (-21.01, False), (-19.01, True), (-18.99, False),
                                           (math.nan, False)])
def test_slope_tolerance_edge(slope, passes):
    point = sample(slope=slope)
    assert point.on_slope is passes
    if passes:
        assert point.ft_extrapolated == pytest.approx(350e9)
    else:
        with pytest.raises(ft.OffSlope):
            point.ft_extrapolated


def test_off_slope_point_fails_every_use():
    points = [sample(ic=1e-3), sample(ic=2e-3, slope=-18.9)]
    for order in (1, -1):
        with pytest.raises(SimulationError):
            ft.compare_points(points[::order])
        with pytest.raises(SimulationError):
            ft.fastest(points[::order])
    assert ft.fastest(points, ft.crossing) is points[0]


def test_slope_against_numbers_worked_by_hand():
    assert ft.db_per_decade(30.0, 24.0, 10e9, 20e9) == pytest.approx(-19.9316, abs=1e-4)
    assert ft.db_per_decade(LOW, HIGH, FLOW, FHIGH) == pytest.approx(-19.8935, abs=1e-4)


@pytest.mark.parametrize("low, high", [(20e9, 10e9), (10e9, 10e9), (0.0, 10e9), (-1e9, 10e9)])
def test_slope_over_no_span_raises(low, high):
    with pytest.raises(SimulationError):
        ft.db_per_decade(30.0, 24.0, low, high)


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
    assert point.ft_crossing == close(4.210905e+11)
    assert (point.fx, point.h21_db) == (close(FX), close(AT))
    assert point.slope == close((HIGH - LOW) / math.log10(FHIGH / FLOW))
    assert point.ft_extrapolated == close(10 ** (AT / 20) * FX)


def test_off_slope_output_is_read_and_fails():
    point = ft.read((CASE / "off_slope.txt").read_text(), NX, VCE)
    assert point.slope == pytest.approx(-21.01, abs=1e-4)
    with pytest.raises(ft.OffSlope):
        point.ft_extrapolated


@pytest.mark.parametrize("first, second", [("fx", "flow"), ("fhigh", "fx")])
def test_frequencies_out_of_order_raise(first, second):
    text = (CASE / "complete.txt").read_text()
    values = {"flow": "1.414214e+10", "fx": "2.000000e+10", "fhigh": "2.828427e+10"}
    swapped = text
    for name, other in ((first, second), (second, first)):
        line = f"\n{name} = {values[name]}\n"
        assert swapped.count(line) == 1
        swapped = swapped.replace(line, f"\n{name} = {values[other]}\n")
    with pytest.raises(SimulationError):
        ft.read(swapped, NX, VCE)


@pytest.mark.parametrize("name", sorted(BROKEN) + ["off_slope.txt"])
def test_each_case_departs_from_the_complete_output_once(name):
    complete = (CASE / "complete.txt").read_text().splitlines()
    changed = (CASE / name).read_text().splitlines()
    removed = [line for line in complete if line not in changed]
    added = [line for line in changed if line not in complete]
    assert removed and len(added) <= 1 and (len(removed) == 1 or not added)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_output_raises(name):
    text = (CASE / name).read_text()
    with pytest.raises(SimulationError):
        ft.read(text, NX, VCE)


@pytest.mark.parametrize("name", ["bench_without_ib.sp", "bench_without_fx.sp"])
def test_bench_without_a_parameter_raises(name):
    with pytest.raises(SimulationError):
        ft.deck(NX, VCE, TEMP, 5e-6, bench=CASE / name)


def test_deck_sets_the_extrapolation_frequency():
    text = ft.deck(NX, VCE, TEMP, 5e-6, frequency=40e9)
    assert ".csparam fx = 4.000000000e+10" in text.splitlines()


def test_missing_bench_raises(tmp_path):
    with pytest.raises(SimulationError):
        ft.deck(NX, VCE, TEMP, 5e-6, bench=tmp_path / "absent.sp")


# ------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------

def test_formulas_against_numbers_worked_by_hand():
    point = sample()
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
        ft.compare([stripped.ic], [without_cbep], [stripped.ft_extrapolated], ft.CAPACITANCE_TOLERANCE)
