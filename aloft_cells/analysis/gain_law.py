# ------------------------------------------------------------------
# gain_law.py   gain at the middle of the law by hand
# ------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from pathlib import Path

from . import budgets, spice
from .spice import ROOT, SimulationError
from ..driver.sizes import SIZES

COMMAND = "python -m aloft_cells.analysis.gain_law"
CORNERS = ("tt", "slow_hot", "fast_cold")
WORK = ROOT / "build" / "gain_law" / "hand"
TOLERANCE_DB = 1.5          # a factor of 2 in gain is 6 dB
NEEDED = ("gain_mid_db", "gain_top_db", "steer_mid_mv", "steer_top_mv")


class LawError(ValueError):
    pass


def hand_middle(curve, gain_top_db, steer_top, steer_mid):
    """Gain at the middle of the law in dB, from the gain at the top of it.

    Stage 1 passes the share of its signal current that the load devices of
    the quad take, so the top gain is scaled by that share at the middle
    steering over the share at the top steering (both in V, load base minus
    dump base). The measured curve ends at +250 mV, where the load takes all
    but 0.2 % (tt) to 0.7 % (slow_hot) of the signal, so a top steering past
    it is read at the end.
    """
    if not steer_mid < steer_top:
        raise LawError(f"steering {steer_mid * 1e3:+.1f} mV at the middle is not below {steer_top * 1e3:+.1f} mV "
                       "at the top: the law runs the wrong way")
    try:
        top = curve.at("incremental", min(steer_top, curve.voltages[-1]))
        middle = curve.at("incremental", steer_mid)
    except ValueError as error:
        raise LawError(str(error)) from None
    if not (middle > 0 and top > 0):
        raise LawError(f"load share {middle:.4g} at the middle and {top:.4g} at the top")
    return gain_top_db + 20 * math.log10(middle / top)


def agrees(bench, hand, tolerance=TOLERANCE_DB):
    return abs(bench - hand) <= tolerance


def read(text):
    """The figures the comparison needs from the output of one gain_law run; every one must be there."""
    found = spice.figures(text)
    if missing := [name for name in NEEDED if name not in found]:
        raise LawError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in NEEDED}


def compare(figures, curve):
    """(bench, hand) gain at the middle of the law, in dB."""
    hand = hand_middle(curve, figures["gain_top_db"], figures["steer_top_mv"] * 1e-3, figures["steer_mid_mv"] * 1e-3)
    return figures["gain_mid_db"], hand


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

def logs(folder):
    """{corner: run log text} of a signoff sim folder of the gain_law bench; every corner must be there."""
    paths = {corner: Path(folder) / "spec" / "gain_law" / corner / "run.log" for corner in CORNERS}
    if missing := [corner for corner, path in paths.items() if not path.is_file()]:
        raise SimulationError(f"no gain_law run.log at {', '.join(missing)} under {folder}")
    return {corner: path.read_text() for corner, path in paths.items()}


def simulate(work=WORK):
    command = ["signoff", "sim", "signoff/driver.toml", "gain_law", "--schematic", "--corner", ",".join(CORNERS),
               "--out", str(work)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / "sim.txt").write_text(done.stdout + done.stderr)
    return logs(work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--logs", type=Path, help="a signoff sim folder to read instead of running one")
    args = parser.parse_args(argv)
    try:
        texts = logs(args.logs) if args.logs else simulate()
        units = budgets.Measured()
        rows = []
        for corner in CORNERS:
            figures = read(texts[corner])
            bench, hand = compare(figures, units.steering(SIZES.quad_nx, corner))
            rows.append((corner, figures, bench, hand))
    except (LawError, SimulationError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<10} {'top dB':>7} {'top mV':>7} {'mid mV':>7} {'bench dB':>9} {'hand dB':>8} {'diff dB':>8}")
    for corner, figures, bench, hand in rows:
        print(f"{corner:<10} {figures['gain_top_db']:7.2f} {figures['steer_top_mv']:+7.1f} {figures['steer_mid_mv']:+7.1f} "
              f"{bench:9.2f} {hand:8.2f} {bench - hand:+8.2f}")
    off = [corner for corner, _, bench, hand in rows if not agrees(bench, hand)]
    if off:
        print(f"hand and bench differ by more than {TOLERANCE_DB} dB at {', '.join(off)}")
        return 1
    print(f"hand and bench agree within {TOLERANCE_DB} dB at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
