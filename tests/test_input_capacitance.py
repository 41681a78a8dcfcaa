# ------------------------------------------------------------------
# test_input_capacitance.py   hand input capacitance of the driver
# ------------------------------------------------------------------

import pytest

from aloft_cells.analysis import input_capacitance as cin

UNIT = {"gm": 0.779e-3, "cbe": 2.822e-15, "cbep": 0.864e-15, "cbc": 0.372e-15, "cbcp": 1.000e-15}


def test_by_hand():
    # 96 x ((2.822 + 0.864) / (1 + 96 x 0.779 m x 12) + 1.372 x 1.879) fF
    assert cin.hand(96, 12.0, UNIT, -0.879) * 1e15 == pytest.approx(96 * (3.686 / 1.8974 + 1.372 * 1.879), rel=1e-4)


def test_degeneration_lowers_and_miller_raises():
    plain = cin.hand(96, 0.0, UNIT, 0.0)
    assert cin.hand(96, 12.0, UNIT, 0.0) < plain < cin.hand(96, 0.0, UNIT, -0.879)


@pytest.mark.parametrize("drop", ["gm", "cbcp"])
def test_missing_junction_fails(drop):
    with pytest.raises(cin.HandError):
        cin.hand(96, 12.0, {key: value for key, value in UNIT.items() if key != drop}, 0.0)


def test_no_stage_fails():
    with pytest.raises(cin.HandError):
        cin.hand(0, 12.0, UNIT, 0.0)


def test_printed_junctions_are_read():
    text = "         gm           0.000779151\n        cbe           2.82182e-15\n       cbep           8.64426e-16\n" \
           "        cbc           3.71576e-16\n       cbcp            1.0001e-15\n"
    assert cin.junctions_from(text)["cbcp"] == 1.0001e-15
    with pytest.raises(cin.HandError):
        cin.junctions_from(text.replace("cbep", "cbex"))
