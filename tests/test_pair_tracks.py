# ------------------------------------------------------------------
# test_pair_tracks.py   the two sides' tracks of the HBT pair
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from aloft_cells import kit
from aloft_cells.params import ParameterError
from aloft_cells.primitives import hbt_pair_abba
from aloft_cells.rules import centroid
from aloft_cells.rules.ring_and_dummy import read
from conftest import PAIRS


def metal3(traced, name):
    net = traced.l2n.probe_net(traced.layers[kit.METAL2], traced.labels(name)[0][1])
    return traced.l2n.shapes_of_net(net, traced.layers[kit.METAL3], True).merged()


@pytest.mark.parametrize("units, rows", PAIRS)
def test_no_two_signal_tracks_closer_than_the_least_gap(built, units, rows):
    layout = read(built[f"pair_{units}_{rows}"])
    traced = centroid.Traced(layout.top_cell(), "emitter")
    shapes = {name: metal3(traced, name) for name in ("c1", "c2", "b1", "b2")}
    for first, second in (("c1", "c2"), ("b1", "b2"), ("c1", "b1"), ("c2", "b2")):
        close = shapes[first].separation_check(shapes[second], hbt_pair_abba.LEAST_GAP)
        assert close.is_empty(), f"{first} and {second}: {close.count()} places under {hbt_pair_abba.LEAST_GAP} nm"


def test_rows_share_their_channels(built):
    """Twelve rows with base channels at the edges hold six collector channels of each side."""
    layout = read(built["pair_48_12"])
    traced = centroid.Traced(layout.top_cell(), "emitter")
    tracks = [polygon for polygon in metal3(traced, "c1").each() if polygon.bbox().width() > 20000]
    assert len(tracks) == 6


def test_unknown_channel_kind_is_refused():
    with pytest.raises(ParameterError, match="outer"):
        hbt_pair_abba.Params(units=8, nx=1, rows=4, outer="e").check()
