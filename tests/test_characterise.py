# ------------------------------------------------------------------
# test_characterise.py   unit statistics, the unit-data reader, a small run
# ------------------------------------------------------------------

import copy
import json
import math

import pytest

from aloft_cells.analysis import characterise, spice
from aloft_cells.analysis.characterise import UnitDataError
from conftest import CASES

READER_CASES = CASES / "characterise"


# ------------------------------------------------------------------
# Statistics against hand and table values
# ------------------------------------------------------------------

def test_sigma_and_mean_by_hand():
    # deviations from 5 are -3 -1 -1 -1 0 0 2 4, squares sum to 32
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    assert characterise.mean(values) == 5
    assert characterise.sigma(values) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)
    assert characterise.sigma(list(reversed(values))) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)


@pytest.mark.parametrize("values", [[], [4.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_sigma_refuses_too_few_or_non_finite(values):
    with pytest.raises(ValueError):
        characterise.sigma(values)


@pytest.mark.parametrize("probability, dof, table", [
    (0.025, 1, 0.000982069), (0.975, 1, 5.023886),
    (0.025, 9, 2.700389), (0.975, 9, 19.022768),
    (0.025, 19, 8.906516), (0.975, 19, 32.852327),
    (0.025, 100, 74.221927), (0.975, 100, 129.561197),
])
def test_chi_square_quantiles_match_tables(probability, dof, table):
    assert characterise.chi2_quantile(probability, dof) == pytest.approx(table, rel=2e-6)


@pytest.mark.parametrize("probability, dof", [(0, 9), (1, 9), (0.5, 0)])
def test_chi_square_quantile_refuses_bad_arguments(probability, dof):
    with pytest.raises(ValueError):
        characterise.chi2_quantile(probability, dof)


def test_sigma_interval_by_hand():
    # s = 2 from 10 samples: 2 * sqrt(9 / 19.022768) and 2 * sqrt(9 / 2.700389)
    low, high = characterise.sigma_interval(2.0, 10)
    assert low == pytest.approx(1.375670, rel=1e-5)
    assert high == pytest.approx(3.651220, rel=1e-5)
    with pytest.raises(ValueError):
        characterise.sigma_interval(2.0, 1)


def test_band_edges_by_hand():
    # true sigma 1, 20 samples, 95 %: sqrt(8.906516 / 19) and sqrt(32.852327 / 19)
    low, high = characterise.sigma_band(1.0, 20, confidence=0.95)
    assert low == pytest.approx(0.684663, rel=1e-5)
    assert high == pytest.approx(1.314941, rel=1e-5)


def test_band_just_inside_passes_and_just_past_fails():
    low, high = characterise.sigma_band(4.0, 20)
    assert characterise.within_band(low * (1 + 1e-6), 20, 4.0)
    assert characterise.within_band(high * (1 - 1e-6), 20, 4.0)
    assert not characterise.within_band(low * (1 - 1e-6), 20, 4.0)
    assert not characterise.within_band(high * (1 + 1e-6), 20, 4.0)


def test_area_fit_exact_points():
    coefficient, residuals = characterise.area_fit([1.0, 4.0], [2.0, 1.0])
    assert coefficient == pytest.approx(2.0, rel=1e-12)
    assert residuals == pytest.approx([0.0, 0.0], abs=1e-12)


def test_area_fit_by_hand_in_both_orders():
    # x/sigma = 0.5 and 0.5/1.2; A = (0.5 + 0.416667) / (0.25 + 0.173611) = 2.163934
    for areas, sigmas in (([1.0, 4.0], [2.0, 1.2]), ([4.0, 1.0], [1.2, 2.0])):
        coefficient, residuals = characterise.area_fit(areas, sigmas)
        assert coefficient == pytest.approx(2.163934, rel=1e-6)
        assert characterise.worst(residuals) == pytest.approx(-0.098361, rel=1e-4)


@pytest.mark.parametrize("areas, sigmas", [([1.0], [2.0]), ([1.0, 0.0], [2.0, 1.0]), ([1.0, 4.0], [2.0, -1.0]),
                                           ([1.0, 4.0], [2.0]), ([1.0, float("nan")], [2.0, 1.0])])
def test_area_fit_refuses_bad_points(areas, sigmas):
    with pytest.raises(ValueError):
        characterise.area_fit(areas, sigmas)


@pytest.mark.parametrize("residuals, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
                                                 ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_residual_in_either_order(residuals, expected):
    assert characterise.worst(residuals) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        characterise.worst([])


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def test_committed_data_gives_every_budget_figure():
    figures = characterise.budget_figures()
    assert set(figures["vbe_sigma_mv"]) >= {50.0, 100.0, 400.0}
    assert set(figures["vbe_v"]) == {"tt", "fast_cold", "slow_hot"}
    assert all(set(levels) == {47.0, 375.0} for levels in figures["vbe_v"].values())
    assert set(figures["mirror_change_pct"]) >= {(0.45, "tt"), (0.45, "fast_cold"), (1.0, "tt"), (1.0, "fast_cold"), (1.0, "slow_hot")}
    assert set(figures["mirror_ratio"]) == set(figures["mirror_change_pct"])
    assert {"tt", "fast_cold", "slow_hot"} <= set(figures["vbe_sweep"])
    assert figures["rppd_a_pct_um"] > 0
    assert set(figures["unit_pair_sigma_mv"]) == set(characterise.UNIT_PAIR_CORNERS)
    assert all(set(sigmas) == {20.8333, 250.0} for sigmas in figures["unit_pair_sigma_mv"].values())
    assert set(figures["unit_vbe_sweep"]) == set(characterise.STEERING_CORNERS)
    assert set(figures["steering_curves"]) == {(nx, corner) for nx in characterise.STEERING_NX
                                               for corner in characterise.STEERING_CORNERS}
    assert figures["steering_tail_ma"] == 2.0


def test_committed_hot_pair_grows_with_temperature():
    sigmas = characterise.unit_pair_sigma_mv(characterise.load())
    for current in (20.8333, 250.0):
        assert sigmas["fast_cold"][current] < sigmas["tt"][current] < sigmas["slow_hot"][current]


def test_committed_sweeps_agree_with_their_summaries():
    data = characterise.load()
    for (length, corner), sweep in characterise.mirror_ratio(data).items():
        low = next(ratio for drain, ratio in sweep if drain == 0.9)
        high = next(ratio for drain, ratio in sweep if drain == 2.4)
        assert 100 * (high - low) / low == pytest.approx(characterise.mirror_change_pct(data)[(length, corner)], rel=1e-4)
    for name, sweep in characterise.vbe_sweep(data).items():
        levels = [vbe for _, vbe in sweep]
        assert levels == sorted(levels), name


def test_committed_data_names_its_generator():
    data = json.loads(characterise.DATA.read_text())
    assert data["generator"]["command"] == "python -m aloft_cells.analysis.characterise"
    assert "generated" in data["generator"]["note"].lower()


def test_good_case_reads_exactly():
    figures = characterise.budget_figures(READER_CASES / "good.json")
    assert figures["vbe_sigma_mv"] == {50.0: 4.0, 100.0: 4.2, 400.0: 4.8}
    assert figures["vbe_v"]["slow_hot"] == {47.0: 0.65, 375.0: 0.73}
    assert figures["mirror_change_pct"][(1.0, "fast_cold")] == 7.0
    assert figures["rppd_a_pct_um"] == 2.3
    assert figures["vbe_sweep"]["fast_cold"] == [(20.0, 0.80), (200.0, 0.85), (2000.0, 0.91)]
    assert figures["mirror_ratio"][(1.0, "fast_cold")] == [(0.9, 60.0), (2.4, 64.2)]
    assert figures["unit_pair_sigma_mv"]["slow_hot"] == {20.8333: 5.4, 250.0: 6.7}
    assert figures["unit_vbe_sweep"]["fast_hot_low"] == [(5.0, 0.7), (50.0, 0.76), (500.0, 0.83)]
    assert figures["steering_tail_ma"] == 2.0
    curve = figures["steering_curves"][(4, "passive_fast")]
    assert curve["steering_v"] == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert curve["incremental"] == [0.02, 0.1, 0.5, 0.9, 0.98]
    assert curve["emitter_ac_ohm"] == [13.0, 14.0, 26.0, 14.0, 13.0]


@pytest.mark.parametrize("name", sorted(path.name for path in READER_CASES.glob("*.json") if path.name != "good.json"))
def test_broken_case_raises(name):
    with pytest.raises(UnitDataError):
        characterise.budget_figures(READER_CASES / name)


def test_missing_file_raises(tmp_path):
    with pytest.raises(UnitDataError):
        characterise.budget_figures(tmp_path / "unit_data.json")


def _required(data, path=()):
    """Key paths of the good case; the case holds only what the reader needs, besides its generator."""
    for key, value in data.items():
        if key == "generator":
            continue
        if isinstance(value, dict):
            yield from _required(value, path + (key,))
        elif isinstance(value, list):
            for index, entry in enumerate(value):
                if isinstance(entry, dict):
                    yield from _required(entry, path + (key, index))
        yield path + (key,)


@pytest.mark.parametrize("path", list(_required(json.loads((READER_CASES / "good.json").read_text()))), ids=str)
def test_every_required_key_missing_raises(tmp_path, path):
    data = json.loads((READER_CASES / "good.json").read_text())
    holder = data
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    target = tmp_path / "unit_data.json"
    target.write_text(json.dumps(data))
    with pytest.raises(UnitDataError):
        characterise.budget_figures(target)


def test_fewer_samples_than_the_minimum_raise_and_the_minimum_passes(tmp_path):
    good = json.loads((READER_CASES / "good.json").read_text())
    for part in ("pair", "rppd", "unit_pair"):
        assert good[part]["samples"] == characterise.MINIMUM_SAMPLES
        data = copy.deepcopy(good)
        data[part]["samples"] = characterise.MINIMUM_SAMPLES - 1
        target = tmp_path / "unit_data.json"
        target.write_text(json.dumps(data))
        with pytest.raises(UnitDataError):
            characterise.budget_figures(target)


# ------------------------------------------------------------------
# Small real runs
# ------------------------------------------------------------------

def test_small_pair_run_lands_in_the_band_of_the_committed_sigma(tmp_path):
    committed = characterise.vbe_sigma_mv(characterise.load())[100.0]
    values = characterise.pair_mismatch(100e-6, 2, 20, tmp_path)
    assert len(values) == 20 and len(set(values)) == 20
    spread = characterise.sigma([value * 1e3 for value in values])
    assert characterise.within_band(spread, 20, committed)

    # fixed seeds give the same draws again
    assert characterise.pair_mismatch(100e-6, 2, 20, tmp_path / "again") == values

    low, high = characterise.sigma_band(committed, 20)
    assert not characterise.within_band(high * 1.001, 20, committed)
    assert not characterise.within_band(low * 0.999, 20, committed)


def test_vbe_part_alone_writes_a_partial_file_the_reader_refuses(tmp_path):
    output = tmp_path / "unit_data.json"
    assert characterise.main(["--part", "vbe", "--output", str(output), "--work", str(tmp_path / "work")]) == 0
    data = json.loads(output.read_text())
    assert set(data) == {"generator", "vbe"}
    committed = characterise.vbe_v(characterise.load())
    for corner, levels in characterise.vbe_v(data).items():
        for current, vbe in levels.items():
            assert vbe == pytest.approx(committed[corner][current], abs=1e-4)
    with pytest.raises(UnitDataError):
        characterise.load(output)


def test_hot_pair_run_lands_in_the_band_of_the_committed_sigma(tmp_path):
    committed = characterise.unit_pair_sigma_mv(characterise.load())["slow_hot"][20.8333]
    values = characterise.pair_mismatch(characterise.INPUT_UNIT_CURRENT, 1, 20, tmp_path, spice.corner("slow_hot"))
    assert characterise.within_band(characterise.sigma([value * 1e3 for value in values]), 20, committed)


def test_chosen_samples_draw_the_seeds_of_the_full_loop(tmp_path):
    full = characterise.pair_mismatch(100e-6, 1, 8, tmp_path)
    found = characterise.retried(lambda options, only: characterise.pair_deck(100e-6, 1, 8, None, options, [6, 2]),
                                 [6, 2], ["dvbe"], tmp_path, "chosen")
    assert found[6]["dvbe"] == full[6] and found[2]["dvbe"] == full[2]


def test_steering_sweep_repeats_the_committed_curve(tmp_path):
    committed = characterise.steering_curves(characterise.load())[(8, "tt")]
    found = characterise.steering_sweep(spice.corner("tt"), 8, tmp_path)
    assert found["fraction"] == pytest.approx(committed["fraction"], rel=1e-5)
    assert found["incremental"] == pytest.approx(committed["incremental"], rel=1e-5)
    assert found["emitter"] == pytest.approx(committed["emitter_ohm"], rel=1e-4)


def test_ac_thermal_part_of_npn13g2_has_the_wrong_sign(tmp_path):
    # the steering part takes its static slopes from DC steps for this reason
    deck = "\n".join([
        "* emitter-fed npn13G2 Nx=1 at 1 mA, DC step against AC",
        spice.header(spice.corner("tt"), devices=("hbt",)).rstrip(),
        characterise.STEERING_TOLERANCES,
        "vc c 0 1.8", "vb b 0 1.0", "ie e 0 dc 1m ac 1", "xq c b e 0 npn13G2 Nx=1",
        ".control", "set numdgt=12",
        "dc ie 0.99m 1.01m 0.01m", "let static = (v(e)[0] - v(e)[2]) / 0.02m", "print static",
        "ac lin 1 1 1", "let slow = mag(v(e))", "print slow",
        "ac lin 1 1e8 1e8", "let steered = mag(v(e))", "print steered",
        "ac lin 1 1e9 1e9", "let fast = mag(v(e))", "print fast",
        ".endc", ".end"]) + "\n"
    found = spice.measure(deck, tmp_path, ["static", "slow", "steered", "fast"], name="thermal")
    assert found["static"] < 0.9 * found["fast"] and found["slow"] > 1.1 * found["fast"]
    assert found["steered"] == pytest.approx(found["fast"], rel=0.01)


# ------------------------------------------------------------------
# Retry of points without an operating point
# ------------------------------------------------------------------

def _printing(missing_by_attempt, calls):
    """A stand-in for spice.run whose n-th pass prints every asked point except those listed for it."""
    def run(deck, folder, name="deck", timeout=None, strict=True):
        assert not strict
        attempt = len(calls)
        calls.append(deck)
        points = deck if deck is not None else range(4)
        skipped = missing_by_attempt[attempt] if attempt < len(missing_by_attempt) else ()
        return "\n".join(f"value{point} = {point / 10}" for point in points if point not in skipped) + "\nError: no convergence\n"
    return run


def test_retry_runs_only_the_points_that_printed_nothing(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", _printing([{1, 3}, {3}], calls))
    found = characterise.retried(lambda options, only: only, list(range(4)), ["value"], tmp_path, "case")
    assert calls == [None, [1, 3], [3]]
    assert {point: entry["value"] for point, entry in found.items()} == {0: 0.0, 1: 0.1, 2: 0.2, 3: 0.3}


def test_a_point_that_never_prints_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(spice, "run", _printing([{2}] * len(characterise.RETRY_OPTIONS), calls))
    with pytest.raises(spice.SimulationError, match="no convergence"):
        characterise.retried(lambda options, only: only, list(range(4)), ["value"], tmp_path, "case")
    assert len(calls) == len(characterise.RETRY_OPTIONS)


def test_too_few_samples_on_the_command_line_are_refused(tmp_path):
    with pytest.raises(SystemExit):
        characterise.main(["--samples", str(characterise.MINIMUM_SAMPLES - 1), "--output", str(tmp_path / "out.json")])
    assert not (tmp_path / "out.json").exists()
