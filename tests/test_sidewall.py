# ------------------------------------------------------------------
# test_sidewall.py   coupling of two nets by hand
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.analysis import sidewall
from conftest import ROOT

RULES = """
 defaultsidewall    allm2 metal2 36.0 -0.04
 defaultsidewall    allm3 metal3 37.679 -0.045
 defaultoverlap     allm3 metal3 allm2 metal2 67.225
 defaultsideoverlap allm3 metal3 allm2 metal2 49.537
 defaultsideoverlap allm2 metal2 allm3 metal3 36.907
"""


def test_rules_are_read():
    found = sidewall.rules(RULES)
    assert found["sidewall"][3] == (37.679, -0.045)
    assert (found["overlap"], found["over"], found["under"]) == (67.225, 49.537, 36.907)


@pytest.mark.parametrize("line", ["allm3 metal3 37.679", "allm3 metal3 allm2 metal2 67.225", "metal2 allm3"])
def test_a_missing_rule_fails(line):
    text = "\n".join(item for item in RULES.splitlines() if line not in item)
    with pytest.raises(sidewall.HandError):
        sidewall.rules(text)


def test_garbled_rule_fails():
    with pytest.raises(sidewall.HandError):
        sidewall.rules(RULES.replace("37.679 -0.045", "37.679 -o.045"))


def test_two_parallel_tracks():
    first = db.Region(db.Box(0, 0, 100000, 600))
    second = db.Region(db.Box(0, 2600, 100000, 3200))
    assert sidewall.sidewall(first, second, 37.679, -0.045) == pytest.approx(37.679 * 100 / 1.955, rel=1e-3)


def test_spacing_lowers_the_coupling_and_a_shorter_run_too():
    first = db.Region(db.Box(0, 0, 100000, 600))
    near = sidewall.sidewall(first, db.Region(db.Box(0, 900, 100000, 1500)), 37.679, -0.045)
    far = sidewall.sidewall(first, db.Region(db.Box(0, 2600, 100000, 3200)), 37.679, -0.045)
    short = sidewall.sidewall(first, db.Region(db.Box(50000, 900, 100000, 1500)), 37.679, -0.045)
    assert near == pytest.approx(far * 1.955 / 0.255, rel=1e-3)
    assert short == pytest.approx(near / 2, rel=1e-3)


def test_a_crossing():
    found = sidewall.rules(RULES)
    track = db.Region(db.Box(0, 0, 10000, 600))         # Metal3
    stub = db.Region(db.Box(4750, -2000, 5250, 3000))   # Metal2, 0.5 um wide
    expected = 67.225 * 0.3 + 49.537 * 2 * 0.5 + 36.907 * 2 * 0.6
    assert sidewall.crossing(track, stub, found) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("hand, extracted", [(1.51, 1.0), (1.0, 1.51), (0.0, 1.0), (1.0, 0.0)])
def test_compare_fails_just_past_the_tolerance(hand, extracted):
    with pytest.raises(sidewall.HandError):
        sidewall.compare(hand, extracted)


@pytest.mark.parametrize("hand, extracted", [(1.49, 1.0), (1.0, 1.49)])
def test_compare_passes_inside(hand, extracted):
    assert sidewall.compare(hand, extracted) == pytest.approx(hand / extracted)


def test_missing_label_fails(built):
    with pytest.raises(sidewall.HandError, match="label"):
        sidewall.net_shapes(built["rppd_load_pair"], ("a2", "nokit_net"))


def test_load_pair_tracks_by_hand_against_magic():
    """The library load pair, as make layout and make netlists leave it."""
    assert sidewall.main(["rppd_load_pair", "a2", "b2"]) == 0


def test_missing_netlist_fails(tmp_path):
    assert sidewall.main(["rppd_load_pair", "a2", "b2", "--netlist", str(tmp_path / "none.spice")]) == 1
