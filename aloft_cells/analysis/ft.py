# ------------------------------------------------------------------
# ft.py         fT of one npn13G2 unit, by hand and from |h21|
# ------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path

from . import spice
from .spice import SimulationError

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "ft_sweep.sp"

# Hand value with the series term against the sweep. A factor of 2 (ratio 2 or 0.5) lies far past it.
# The intrinsic value is held to the capacitance tolerance only on the stripped device.
TOLERANCE             = 0.25
BAND                  = (0.3, 1.0)
CAPACITANCE_TOLERANCE = 0.03

# operating point and model card read back from every run
OPERATING = ("gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "ic", "ibase", "vbe", "csub", "rise")
CARD      = ("re", "rcx", "rci", "xre", "xrcx", "xrci", "tnom", "nf")
KELVIN    = 273.15

# bias search
IC_TOLERANCE = 1e-3
SEARCHES     = 15
BETA_GUESS   = 500

# peak search: coarse grid per unit of Nx, then golden section down to a 2 % bracket
COARSE     = (0.25e-3, 5e-3, 9)
PEAK_RATIO = 1.02

# The capacitance check alone alters the model card, always beside a run on the kit's own card.
# ngspice holds VBIC resistances at 10 mOhm or more, so that value stands for none.
STRIPPED = {"re": 0.01, "rcx": 0.01, "rci": 0.01, "rbx": 0.01, "rbi": 0.01, "rbp": 0.01, "cbeo": 0, "cbco": 0}


class Disagreement(AssertionError):
    """Hand and simulated fT part by more than the tolerance."""

    def __init__(self, ratio, current, tolerance):
        super().__init__(f"hand/simulated fT {ratio:.3f} at {current * 1e3:.3f} mA, past ±{tolerance:.0%}")
        self.ratio = ratio
        self.current = current


@dataclasses.dataclass(frozen=True)
class Point:
    nx: int
    vce: float
    temp: float
    ic: float
    ib: float
    vbe: float
    gm: float
    cpi: float
    cmu: float
    cbep: float
    cbcp: float
    csub: float
    rise: float
    re: float
    rc: float
    nf: float
    ft_simulated: float

    @property
    def ft_intrinsic(self):
        return self.gm / (2 * math.pi * (self.cpi + self.cmu))

    @property
    def ft_series(self):
        delay = (self.cpi + self.cmu) / self.gm + (self.re + self.rc) * self.cmu
        return 1 / (2 * math.pi * delay)


# ------------------------------------------------------------------
# Deck and readback
# ------------------------------------------------------------------

def deck(nx, vce, temp, ib, bench=BENCH, extra=()):
    """The bench with its .param values set, the kit's hbt_typ lines and .temp after the title."""
    bench = Path(bench)
    if not bench.is_file():
        raise SimulationError(f"no bench {bench}")
    text = bench.read_text()
    for name, value in (("nx", f"{nx:d}"), ("vce", f"{vce:g}"), ("ib", f"{ib:.9e}")):
        text, count = re.subn(rf"(?im)^\.param\s+{name}\s*=.*$", f".param {name} = {value}", text)
        if count != 1:
            raise SimulationError(f"{bench} has {count} '.param {name}' lines, not one")
    if extra:
        text, count = re.subn(r"(?im)^\.control\s*$", "\n".join([".control", *extra]), text)
        if count != 1:
            raise SimulationError(f"{bench} has {count} .control lines, not one")
    title, _, body = text.partition("\n")
    corner = dataclasses.replace(spice.corner("tt"), temp=temp)
    return f"{title}\n{spice.header(corner, devices=('hbt',))}{body}"


def model_card(text):
    """{name: text} of the model card that showmod printed."""
    lines = iter(text.splitlines())
    for line in lines:
        if "VBIC models" in line:
            break
    else:
        raise SimulationError("no VBIC model card in the output")
    card = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s+(\S+)\s*", line)
        if not match:
            break
        card[match[1].lower()] = match[2]
    return card


def card_values(text, names=CARD):
    card = model_card(text)
    values = {}
    for name in names:
        if name not in card:
            raise SimulationError(f"the model card has no {name}")
        if not re.fullmatch(spice.NUMBER, card[name]):
            raise SimulationError(f"unreadable model card value {name} = {card[name]}")
        values[name] = float(card[name])
    return values


def analysis_temperature(text):
    found = set(re.findall(rf"Doing analysis at TEMP = ({spice.NUMBER})", text))
    if len(found) != 1:
        raise SimulationError(f"expected one analysis temperature in the output, found {sorted(found) or 'none'}")
    return float(found.pop())


def series_resistances(card, temp):
    """rE and rC = RCX + RCI at an ambient temperature, scaled by (T/Tnom)^x in kelvin as VBIC does."""
    scale = (temp + KELVIN) / (card["tnom"] + KELVIN)
    resistances = {name: card[name] * scale ** card[f"x{name}"] for name in ("re", "rcx", "rci")}
    if any(value < 0 for value in resistances.values()):
        raise SimulationError(f"negative series resistance in {resistances}")
    return resistances["re"], resistances["rcx"] + resistances["rci"]


def read(text, nx, vce):
    """Operating point, model card and measured fT of one run of the bench."""
    found = spice.figures(text)
    if missing := [name for name in OPERATING + ("ft",) if name not in found]:
        raise SimulationError(f"the output has no {', '.join(missing)}")
    temp = analysis_temperature(text)
    card = card_values(text)
    re_, rc = series_resistances(card, temp)
    point = Point(nx=nx, vce=vce, temp=temp, ic=found["ic"], ib=found["ibase"], vbe=found["vbe"], gm=found["gm"],
                  cpi=found["cbe"] + found["cbex"], cmu=found["cbc"] + found["cbcx"] + found["cbep"],
                  cbep=found["cbep"], cbcp=found["cbcp"], csub=found["csub"], rise=found["rise"],
                  re=re_, rc=rc, nf=card["nf"], ft_simulated=found["ft"])
    if point.gm <= 0 or point.cpi <= 0 or point.cmu <= 0 or point.ic <= 0 or point.ft_simulated <= 0:
        raise SimulationError(f"non-positive gm, Cpi, Cmu, Ic or fT in {point}")
    return point


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def simulate(nx, ic, vce, temp, folder, extra=(), bench=BENCH, tag=""):
    """Run the bench with the base current that gives this collector current."""
    name = f"nx{nx}_vce{vce:g}_t{temp:g}_ic{ic * 1e6:.2f}u{tag}"
    ib = ic / BETA_GUESS
    previous = None
    for _ in range(SEARCHES):
        point = read(spice.run(deck(nx, vce, temp, ib, bench, extra), folder, name), nx, vce)
        if point.temp != temp:
            raise SimulationError(f"{folder}/{name}.sp ran at {point.temp} C, not {temp} C")
        if abs(point.ic / ic - 1) < IC_TOLERANCE:
            return point
        slope = 1.0
        if previous and previous[0] != ib:
            slope = min(max(math.log(point.ic / previous[1]) / math.log(ib / previous[0]), 0.1), 2.0)
        previous = (ib, point.ic)
        ib *= (ic / point.ic) ** (1 / slope)
    raise SimulationError(f"no base current gives {ic * 1e3:.3f} mA in {SEARCHES} runs ({folder}/{name}.sp)")


def altered(nx, ic, vce, temp, folder, changes=STRIPPED, tag="_stripped", bench=BENCH):
    """The same collector current with model card values changed by altermod."""
    extra = [f"altermod q.xq.qnpn13g2 {name} = {value:g}" for name, value in changes.items()]
    return simulate(nx, ic, vce, temp, folder, extra, bench, tag)


def peak(nx, vce, temp, folder, bench=BENCH):
    """(peak point, every point run) from a coarse grid and a golden-section search in log current."""
    low, high, count = COARSE
    grid = [nx * low * (high / low) ** (index / (count - 1)) for index in range(count)]
    points = [simulate(nx, current, vce, temp, folder, bench=bench) for current in grid]
    best = inner_peak([point.ft_simulated for point in points])

    def ft_at(log_current):
        points.append(simulate(nx, math.exp(log_current), vce, temp, folder, bench=bench))
        return points[-1].ft_simulated

    left, right = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    inner_left, inner_right = right - golden * (right - left), left + golden * (right - left)
    value_left, value_right = ft_at(inner_left), ft_at(inner_right)
    while right - left > math.log(PEAK_RATIO):
        if value_left >= value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - golden * (right - left)
            value_left = ft_at(inner_left)
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + golden * (right - left)
            value_right = ft_at(inner_right)
    return fastest(points), points


def inner_peak(values):
    """Index of the greatest value; raises unless a lesser value lies on each side."""
    if len(values) < 3:
        raise SimulationError(f"{len(values)} values cannot bracket a peak")
    best = max(range(len(values)), key=lambda index: values[index])
    if best in (0, len(values) - 1):
        raise SimulationError(f"the fT peak lies at the end of the search grid ({best + 1} of {len(values)})")
    return best


def fastest(points):
    return max(points, key=lambda point: point.ft_simulated)


def sweep(nx, vce, temp, currents, folder, bench=BENCH):
    return [simulate(nx, current, vce, temp, folder, bench=bench) for current in currents]


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def in_band(points, peak_current, band=BAND):
    low, high = band[0] * peak_current * (1 - IC_TOLERANCE), band[1] * peak_current * (1 + IC_TOLERANCE)
    return [point for point in points if low <= point.ic <= high]


def compare(currents, hand, simulated, tolerance=TOLERANCE):
    """(worst hand/simulated ratio, its current); raises Disagreement past the tolerance."""
    currents, hand, simulated = list(currents), list(hand), list(simulated)
    if not currents or not len(currents) == len(hand) == len(simulated):
        raise SimulationError(f"{len(currents)} currents, {len(hand)} hand and {len(simulated)} simulated values")
    for value in currents + hand + simulated:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SimulationError(f"unusable value {value!r} in the comparison")
    ratios = [first / second for first, second in zip(hand, simulated)]
    worst = max(range(len(ratios)), key=lambda index: abs(ratios[index] - 1))
    if abs(ratios[worst] - 1) > tolerance:
        raise Disagreement(ratios[worst], currents[worst], tolerance)
    return ratios[worst], currents[worst]


def compare_points(points, tolerance=TOLERANCE, value=lambda point: point.ft_series):
    return compare([point.ic for point in points], [value(point) for point in points],
                   [point.ft_simulated for point in points], tolerance)
