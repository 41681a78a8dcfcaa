# ------------------------------------------------------------------
# test_compression.py   1 dB point of the compression bench
# ------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

import stand_in
from aloft_cells.analysis import spice
from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "compression.sp"
COARSE = CASES / "compression" / "coarse_grid.sp"
CURVES = json.loads((CASES / "compression" / "curves.json").read_text())["curves"]
TOLERANCE = 0.01        # of the 1 dB point, in output
PHASE = np.linspace(0, 2 * np.pi, 20000, endpoint=False)


# ------------------------------------------------------------------
# Exact figures of a tanh curve
# ------------------------------------------------------------------

def fundamental(amplitude, k, knee):
    """Peak of the 1 GHz part of the differential output at a per-input amplitude."""
    output = k * np.tanh(2 * amplitude * np.sin(PHASE) / knee)
    return 2 * float(np.mean(output * np.sin(PHASE)))


def exact_point(k, knee):
    """Input per side in mV and differential output in mVpp where the gain is 1 dB under k / knee."""
    def drop(amplitude):
        return 20 * math.log10(fundamental(amplitude, k, knee) / (2 * amplitude) / (k / knee)) + 1

    low, high = 1e-6, 10 * knee
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if drop(middle) > 0 else (low, middle)
    return 1000 * low, 2000 * fundamental(low, k, knee)


def run(deck, differential, tmp_path):
    text = stand_in.assemble(deck, stand_in.driver(differential, stand_in.inner_nodes(deck)), {"vdd": 3.3})
    return spice.figures(spice.run(text, tmp_path, "compression"))


def tanh(k, knee):
    return f"{k}*tanh(v(inp,inn)/{knee})"


# ------------------------------------------------------------------
# The bench against known curves
# ------------------------------------------------------------------

@pytest.mark.parametrize("curve", CURVES, ids=[curve["name"] for curve in CURVES])
def test_point_of_a_tanh_curve(curve, tmp_path):
    found = run(BENCH.read_text(), tanh(curve["k_v"], curve["knee_v"]), tmp_path)
    amplitude, expected = exact_point(curve["k_v"], curve["knee_v"])
    assert amplitude == pytest.approx(curve["input_mv"], abs=0.1)
    assert found["op1db_mvpp"] == pytest.approx(expected, rel=TOLERANCE)


def test_small_signal_gain_of_a_tanh_curve(tmp_path):
    curve = CURVES[1]
    found = run(BENCH.read_text(), tanh(curve["k_v"], curve["knee_v"]), tmp_path)
    assert found["small_signal_db"] == pytest.approx(20 * math.log10(curve["k_v"] / curve["knee_v"]), abs=0.02)


def test_coarse_grid_misses_the_point(tmp_path):
    # The bench as it stood before its grid was refined: the 20 mV step lies
    # past the point where the gain is highest, and the line from 5 mV
    # falls far under the curve.
    curve = CURVES[1]
    found = run(COARSE.read_text(), tanh(curve["k_v"], curve["knee_v"]), tmp_path)
    _, expected = exact_point(curve["k_v"], curve["knee_v"])
    assert abs(found["op1db_mvpp"] / expected - 1) > 5 * TOLERANCE


def test_a_linear_stage_prints_no_point(tmp_path):
    found = run(BENCH.read_text(), "8*v(inp,inn)", tmp_path)
    assert "op1db_mvpp" not in found
    assert found["small_signal_db"] == pytest.approx(20 * math.log10(8), abs=0.01)


def test_a_failed_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run(BENCH.read_text(), "8*v(inp,nowhere", tmp_path)
