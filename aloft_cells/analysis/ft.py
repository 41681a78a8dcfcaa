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

# Hand value with the series term against the adopted fT. A factor of 2 (ratio 2 or 0.5) lies far past it.
# The intrinsic value is held to the capacitance tolerance only on the stripped device.
TOLERANCE             = 0.25
BAND                  = (0.3, 1.0)
CAPACITANCE_TOLERANCE = 0.03

# The adopted fT is |h21|·f at FREQUENCY, on the -20 dB/decade slope. The slope is taken half an octave
# either side, and a point past SLOPE_TOLERANCE has no extrapolated fT. At -19 dB/decade from the beta
# pole alone, |h21|·f reads 2.5 % below the single-pole value.
FREQUENCY       = 20e9
SLOPE           = -20.0
SLOPE_TOLERANCE = 1.0

# operating point and model card read back from every run
OPERATING = ("gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "ic", "ibase", "vbe", "csub", "rise")
CARD      = ("re", "rcx", "rci", "xre", "xrcx", "xrci", "tnom", "nf")
SWEPT     = ("ft", "fx", "flow", "fhigh", "h21_low", "h21_at", "h21_high")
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


class OffSlope(SimulationError):
    """|h21| does not fall at -20 dB/decade at the extrapolation frequency."""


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
    ft_crossing: float
    fx: float
    h21_db: float
    slope: float

    @property
    def on_slope(self):
        return math.isfinite(self.slope) and abs(self.slope - SLOPE) <= SLOPE_TOLERANCE

    @property
    def ft_extrapolated(self):
        if not self.on_slope:
            raise OffSlope(f"|h21| falls at {self.slope:.2f} dB/decade at {self.fx / 1e9:g} GHz and "
                           f"{self.ic * 1e3:.3f} mA, past {SLOPE:g} ± {SLOPE_TOLERANCE:g}")
        return 10 ** (self.h21_db / 20) * self.fx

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

def deck(nx, vce, temp, ib, bench=BENCH, extra=(), frequency=FREQUENCY):
    """The bench with its .param and .csparam values set, the kit's hbt_typ lines and .temp after the title."""
    bench = Path(bench)
    if not bench.is_file():
        raise SimulationError(f"no bench {bench}")
    text = bench.read_text()
    values = (("param", "nx", f"{nx:d}"), ("param", "vce", f"{vce:g}"), ("param", "ib", f"{ib:.9e}"),
              ("csparam", "fx", f"{frequency:.9e}"))
    for keyword, name, value in values:
        text, count = re.subn(rf"(?im)^\.{keyword}\s+{name}\s*=.*$", f".{keyword} {name} = {value}", text)
        if count != 1:
            raise SimulationError(f"{bench} has {count} '.{keyword} {name}' lines, not one")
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


def db_per_decade(low_db, high_db, low_frequency, high_frequency):
    """dB per decade between two points of |h21|."""
    if not 0 < low_frequency < high_frequency:
        raise SimulationError(f"slope between {low_frequency:g} and {high_frequency:g} Hz")
    return (high_db - low_db) / math.log10(high_frequency / low_frequency)


def read(text, nx, vce):
    """Operating point, model card, |h21| = 1 crossing and |h21| around fx of one run of the bench."""
    found = spice.figures(text)
    if missing := [name for name in OPERATING + SWEPT if name not in found]:
        raise SimulationError(f"the output has no {', '.join(missing)}")
    if not found["flow"] < found["fx"] < found["fhigh"]:
        raise SimulationError(f"|h21| read at {found['flow']:g}, {found['fx']:g} and {found['fhigh']:g} Hz, out of order")
    temp = analysis_temperature(text)
    card = card_values(text)
    re_, rc = series_resistances(card, temp)
    point = Point(nx=nx, vce=vce, temp=temp, ic=found["ic"], ib=found["ibase"], vbe=found["vbe"], gm=found["gm"],
                  cpi=found["cbe"] + found["cbex"], cmu=found["cbc"] + found["cbcx"] + found["cbep"],
                  cbep=found["cbep"], cbcp=found["cbcp"], csub=found["csub"], rise=found["rise"],
                  re=re_, rc=rc, nf=card["nf"], ft_crossing=found["ft"], fx=found["fx"], h21_db=found["h21_at"],
                  slope=db_per_decade(found["h21_low"], found["h21_high"], found["flow"], found["fhigh"]))
    if point.gm <= 0 or point.cpi <= 0 or point.cmu <= 0 or point.ic <= 0 or point.ft_crossing <= 0:
        raise SimulationError(f"non-positive gm, Cpi, Cmu, Ic or fT in {point}")
    return point


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def simulate(nx, ic, vce, temp, folder, extra=(), bench=BENCH, tag="", frequency=FREQUENCY):
    """Run the bench with the base current that gives this collector current."""
    name = f"nx{nx}_vce{vce:g}_t{temp:g}_ic{ic * 1e6:.2f}u_fx{frequency / 1e9:g}g{tag}"
    ib = ic / BETA_GUESS
    previous = None
    for _ in range(SEARCHES):
        point = read(spice.run(deck(nx, vce, temp, ib, bench, extra, frequency), folder, name), nx, vce)
        if point.temp != temp:
            raise SimulationError(f"{folder}/{name}.sp ran at {point.temp} C, not {temp} C")
        if abs(point.fx / frequency - 1) > 1e-6:
            raise SimulationError(f"{folder}/{name}.sp read |h21| at {point.fx:g} Hz, not {frequency:g} Hz")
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


def adopted(point):
    """The fT the study adopts: |h21|·f on the -20 dB/decade slope."""
    return point.ft_extrapolated


def crossing(point):
    return point.ft_crossing


def peak(nx, vce, temp, folder, bench=BENCH, value=adopted, frequency=FREQUENCY):
    """(peak point, every point run) from a coarse grid and a golden-section search in log current."""
    low, high, count = COARSE
    grid = [nx * low * (high / low) ** (index / (count - 1)) for index in range(count)]
    points = [simulate(nx, current, vce, temp, folder, bench=bench, frequency=frequency) for current in grid]
    best = inner_peak([value(point) for point in points])

    def ft_at(log_current):
        points.append(simulate(nx, math.exp(log_current), vce, temp, folder, bench=bench, frequency=frequency))
        return value(points[-1])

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
    return fastest(points, value), points


def inner_peak(values):
    """Index of the greatest value; raises unless a lesser value lies on each side."""
    if len(values) < 3:
        raise SimulationError(f"{len(values)} values cannot bracket a peak")
    best = max(range(len(values)), key=lambda index: values[index])
    if best in (0, len(values) - 1):
        raise SimulationError(f"the fT peak lies at the end of the search grid ({best + 1} of {len(values)})")
    return best


def fastest(points, value=adopted):
    return max(points, key=value)


def sweep(nx, vce, temp, currents, folder, bench=BENCH, frequency=FREQUENCY):
    return [simulate(nx, current, vce, temp, folder, bench=bench, frequency=frequency) for current in currents]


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


def compare_points(points, tolerance=TOLERANCE, value=lambda point: point.ft_series, simulated=adopted):
    return compare([point.ic for point in points], [value(point) for point in points],
                   [simulated(point) for point in points], tolerance)
