# ------------------------------------------------------------------
# budgets.py    offset, gain-range, DC level and current budgets of vga_driver
# ------------------------------------------------------------------

import argparse
import bisect
import dataclasses
import functools
import math
import sys

from . import characterise, spice

BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15
AREA_SPREAD = 0.10        # npn13G2 area factor, 1 sigma per instance
SPREAD_SPAN, SPREAD_POINTS = 6.0, 120     # Gaussian shifts out to 6 sigma in 0.05 sigma steps

# ------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------

SIGMA_TARGETS = {"tt": 0.70e-3, "slow_hot": 0.75e-3}    # input offset, 1 sigma
SYSTEMATIC_TARGET = 0.1e-3
RANGE_LIMIT = 20.0        # dB
MISMATCH_ALLOWANCE = 2.0  # dB of range kept for mismatch
STEERING_TERM_LIMIT = 0.1e-3
VCE_LIMIT = 1.5
JUNCTION_LIMIT = 0.1      # forward base-collector voltage of the load-side steering device
TAIL_HEADROOM = 0.8       # stage-1 tail drain at 2.97 V, -40 C, lowest input common mode
CURRENT_LIMIT = 12e-3

# ------------------------------------------------------------------
# Corners and sizes
# ------------------------------------------------------------------

OFFSET_CORNERS = characterise.UNIT_PAIR_CORNERS
RANGE_CORNERS = characterise.STEERING_CORNERS
CURRENT_CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot_low")

QUAD_NX = characterise.STEERING_NX
# collector capacitance of one npn13G2 at 0.75 mA, base grounded (ngspice)
COLLECTOR_CAPACITANCE = {1: 2.7e-15, 2: 5.1e-15, 4: 9.8e-15, 8: 18.9e-15}
PLANNED_BOUNDS = {2: -0.112, 4: -0.100, 8: -0.094}

INPUT_UNITS = range(16, 257, 2)     # per side; the ABBA pattern needs even counts
STAGE2_UNITS = range(8, 17, 2)


@dataclasses.dataclass(frozen=True)
class Plan:
    """Sizes and levels of the driver as planned."""

    i_ref: float = 100e-6
    ratio1: int = 40
    ratio2: int = 60
    i_control: float = 0.3e-3
    i_bias: float = 0.3e-3           # reference and mirror diodes, iref included
    units1: int = 96                 # input units per side, Nx = 1
    units2: int = 12                 # stage-2 units per side, Nx = 1
    quad_nx: int = 2
    rc1: float = 150.0
    re1: float = 12.0
    rc2: float = 100.0
    re2: float = 20.0
    load1_area: float = 60.0         # um2 per leg
    degeneration1_area: float = 40.0
    load2_area: float = 60.0
    degeneration2_area: float = 40.0
    steering: float = 0.190          # V at maximum gain
    steering_min: float = -0.100     # V at minimum gain
    steering_base_drop: float = 0.40
    input_drop: float = 1.20
    input_spread: float = 0.10
    systematic: float = 0.1e-3
    mirror_length: float = 1.0       # um

    @property
    def i1(self):
        return self.ratio1 * self.i_ref

    @property
    def i2(self):
        return self.ratio2 * self.i_ref


# ------------------------------------------------------------------
# Unit data
# ------------------------------------------------------------------

def _interpolate(points, x, logarithmic=False):
    """Straight-line interpolation through sorted (x, y) points, extended past both ends."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("at least two points are needed")
    key = math.log if logarithmic else float
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x <= x2 or (x2, y2) == points[-1]:
            return y1 + (y2 - y1) * (key(x) - key(x1)) / (key(x2) - key(x1))
    raise ValueError("unreachable")


@dataclasses.dataclass
class SteeringCurve:
    """One steering pair on its tail, against the steering voltage (load base minus dump base)."""

    voltages: tuple
    fraction: tuple        # DC load collector current over the tail
    dump: tuple            # DC dump collector current over the tail
    incremental: tuple     # small-signal load current over tail current, 100 MHz
    vbe_load: tuple
    static_load: tuple     # d(load collector current)/d(tail), DC
    static_dump: tuple
    emitter: tuple         # -d(emitter voltage)/d(tail), DC, ohm
    incremental_dump: tuple
    emitter_ac: tuple      # the same as emitter, 100 MHz
    tail: float
    _spreads: dict = dataclasses.field(default_factory=dict, init=False, repr=False, compare=False)

    def _bracket(self, voltage):
        if not self.voltages[0] <= voltage <= self.voltages[-1]:
            raise ValueError(f"{voltage * 1e3:+.1f} mV lies outside the steering curve "
                             f"({self.voltages[0] * 1e3:+.0f} to {self.voltages[-1] * 1e3:+.0f} mV)")
        index = min(max(bisect.bisect_left(self.voltages, voltage), 1), len(self.voltages) - 1)
        return index - 1, (voltage - self.voltages[index - 1]) / (self.voltages[index] - self.voltages[index - 1])

    def at(self, figure, voltage):
        values = getattr(self, figure)
        index, weight = self._bracket(voltage)
        return values[index] + weight * (values[index + 1] - values[index])

    def _shifts(self, index):
        """VBE shifts of the load and the dump device per unit relative area, V."""
        return (self.emitter_ac[index] / self.incremental[index] * self.fraction[index] * self.tail,
                self.emitter_ac[index] / self.incremental_dump[index] * self.dump[index] * self.tail)

    def _alpha_change(self, index):
        """Change of the load fraction per unit relative area of the load device at a fixed emitter current."""
        # a larger emitter runs at a lower current density and so at a higher current gain
        held = 1 - self.dump[index]
        return held * (self.fraction[index] / held - self.static_load[index] / (1 - self.static_dump[index]))

    @functools.cached_property
    def _slopes(self):
        """d(load fraction)/d(VBE shift) from the DC slopes of both devices."""
        return [1 / (self.tail * (emitter / load + emitter / dump))
                for emitter, load, dump in zip(self.emitter, self.static_load, self.static_dump)]

    @functools.cached_property
    def _response(self):
        """The load fraction against a VBE shift, integrated from the slopes."""
        found = [0.0]
        for index in range(1, len(self.voltages)):
            step = self.voltages[index] - self.voltages[index - 1]
            found.append(found[-1] + step * (self._slopes[index - 1] + self._slopes[index]) / 2)
        return found

    def spread(self, voltage, area_spread):
        """1-sigma spread of the load fraction when the area of each device spreads by area_spread (1 sigma)."""
        # The VBE shift of an area change takes the 100 MHz slope, where self-heating is frozen, because
        # the area factor leaves the temperature rise unchanged. The answer is averaged over the Gaussian
        # shift, not linearised, because at full steering the dump current grows exponentially with it.
        key = (voltage, area_spread)
        if key in self._spreads:
            return self._spreads[key]
        index, weight = self._bracket(voltage)

        def between(low, high):
            return low + weight * (high - low)

        load, dump = (between(low, high) for low, high in zip(self._shifts(index), self._shifts(index + 1)))
        alpha = between(self._alpha_change(index), self._alpha_change(index + 1))
        sigma = area_spread * math.hypot(load, dump)
        values, slopes, weights = [], [], []
        for step in range(-SPREAD_POINTS, SPREAD_POINTS + 1):
            z = SPREAD_SPAN * step / SPREAD_POINTS
            place, part = self._bracket(min(max(voltage + sigma * z, self.voltages[0]), self.voltages[-1]))
            values.append(self._response[place] + part * (self._response[place + 1] - self._response[place]))
            slopes.append(self._slopes[place] + part * (self._slopes[place + 1] - self._slopes[place]))
            weights.append(math.exp(-z * z / 2))
        total = math.fsum(weights)
        centre = math.fsum(weight * value for weight, value in zip(weights, values)) / total
        variance = math.fsum(weight * (value - centre) ** 2 for weight, value in zip(weights, values)) / total
        slope = math.fsum(weight * value for weight, value in zip(weights, slopes)) / total

        # the load-device area enters both terms, so they are correlated through its VBE shift
        variance += (alpha * area_spread) ** 2 + 2 * alpha * load * slope * area_spread ** 2
        self._spreads[key] = math.sqrt(variance)
        return self._spreads[key]

    def voltage_at(self, figure, level, below):
        """The highest steering voltage at or under below where the figure has fallen to level."""
        values = getattr(self, figure)
        points = [(voltage, value) for voltage, value in zip(self.voltages, values) if voltage < below]
        points.append((below, self.at(figure, below)))
        for (low, low_value), (high, high_value) in zip(reversed(points[:-1]), reversed(points[1:])):
            if low_value <= level <= high_value:
                return low + (level - low_value) * (high - low) / (high_value - low_value)
        raise ValueError(f"{figure} does not fall to {level:.4g} between {self.voltages[0] * 1e3:+.0f} "
                         f"and {below * 1e3:+.0f} mV")


CURVE_FIGURES = ("steering_v", "fraction", "dump", "incremental", "vbe_load_v", "static_load", "static_dump", "emitter_ohm",
                 "incremental_dump", "emitter_ac_ohm")


class Units:
    """Measured unit data the budgets need."""

    def vbe(self, current, corner):
        """VBE of one Nx = 1 unit at a forced current, at a corner."""
        raise NotImplementedError

    def pair_sigma(self, current, corner):
        """1-sigma VBE difference of two Nx = 1 units at a current, at a corner."""
        raise NotImplementedError

    def steering(self, nx, corner):
        """SteeringCurve of a pair of single Nx instances at a corner."""
        raise NotImplementedError

    def mirror_ratio(self, length, corner, drain):
        """Output over nominal ratio of the hv-nmos mirror at a drain voltage."""
        raise NotImplementedError

    def rppd_coefficient(self):
        """Pair mismatch of rppd, sigma(dR/R) * sqrt(W L), in %um."""
        raise NotImplementedError


class Measured(Units):
    """Units read from unit_data.json through the characterisation readers."""

    def __init__(self, path=None):
        data = characterise.load(path or characterise.DATA)
        self.sweeps = characterise.unit_vbe_sweep(data)
        self.sigmas = characterise.unit_pair_sigma_mv(data)
        tail = characterise.steering_tail_ma(data) * 1e-3
        self.curves = {key: SteeringCurve(*(tuple(entry[name]) for name in CURVE_FIGURES), tail)
                       for key, entry in characterise.steering_curves(data).items()}
        self.ratios = characterise.mirror_ratio(data)
        self.coefficient = characterise.rppd_a_pct_um(data)
        self.nominal = data["mirror"]["m"]

    def vbe(self, current, corner):
        if corner not in self.sweeps:
            raise KeyError(f"no Nx = 1 VBE sweep at {corner}")
        return _interpolate([(micro * 1e-6, level) for micro, level in self.sweeps[corner]], current, logarithmic=True)

    def pair_sigma(self, current, corner):
        if corner not in self.sigmas:
            raise KeyError(f"no Nx = 1 unit-pair runs at {corner}")
        points = sorted((micro * 1e-6, value * 1e-3) for micro, value in self.sigmas[corner].items())
        current = min(max(current, points[0][0]), points[-1][0])
        return _interpolate(points, current, logarithmic=True)

    def steering(self, nx, corner):
        if (nx, corner) not in self.curves:
            raise KeyError(f"no steering curve for Nx = {nx} at {corner}")
        return self.curves[(nx, corner)]

    def mirror_ratio(self, length, corner, drain):
        if (length, corner) not in self.ratios:
            raise KeyError(f"no mirror sweep at l = {length:g} um, {corner}")
        return _interpolate(self.ratios[(length, corner)], drain) / self.nominal

    def rppd_coefficient(self):
        return self.coefficient


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + KELVIN)


def incremental(units, current, corner):
    """dVBE/dI of one unit from the measured curve, by a 2 % step either side."""
    return (units.vbe(current * 1.02, corner) - units.vbe(current / 1.02, corner)) / (current * (1.02 - 1 / 1.02))


def worst_corner(values, largest):
    """(corner, value) of the largest or least value; the first one wins a tie."""
    if not values:
        raise ValueError("no corners to compare")
    pick = max if largest else min
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def _steering(units, plan, corner):
    curve = units.steering(plan.quad_nx, corner)
    if abs(plan.i1 / 2 / curve.tail - 1) > 0.01:
        raise ValueError(f"the steering curves were taken at {curve.tail * 1e3:g} mA a side, "
                         f"the plan has {plan.i1 / 2 * 1e3:g} mA")
    return curve


def _resistor(units, area):
    """1-sigma relative difference of two rppd legs of this area."""
    return units.rppd_coefficient() / 100 / math.sqrt(area)


# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------

@dataclasses.dataclass
class Offset:
    corner: str
    share: float           # DC load fraction at maximum gain
    gain_share: float      # small-signal load fraction at maximum gain
    impedance: float       # emitter side of the input pair, one side
    gain1: float
    terms: dict
    systematic: float

    @property
    def sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.terms.values()))

    def misses(self):
        found = []
        target = SIGMA_TARGETS.get(self.corner)
        if target is not None and self.sigma > target:
            found.append(f"offset sigma {self.sigma * 1e3:.3f} mV > {target * 1e3:.2f} mV")
        if self.terms["steering devices"] > STEERING_TERM_LIMIT:
            found.append(f"steering term {self.terms['steering devices'] * 1e3:.3f} mV > {STEERING_TERM_LIMIT * 1e3:.1f} mV")
        if abs(self.systematic) > SYSTEMATIC_TARGET:
            found.append(f"systematic offset {self.systematic * 1e3:.3f} mV > {SYSTEMATIC_TARGET * 1e3:.2f} mV")
        return found


def input_impedance(units, plan, corner):
    """Emitter-side impedance of one side of the input pair, units in parallel, with its degeneration."""
    return incremental(units, plan.i1 / 2 / plan.units1, corner) / plan.units1 + plan.re1


def offset(units, plan, corner):
    """Input-referred offset contributors (1 sigma, V) at maximum gain."""
    side1, side2 = plan.i1 / 2, plan.i2 / 2
    unit1, unit2 = side1 / plan.units1, side2 / plan.units2
    curve = _steering(units, plan, corner)
    share, gain_share = curve.at("fraction", plan.steering), curve.at("incremental", plan.steering)
    impedance = input_impedance(units, plan, corner)
    transconductance = gain_share / impedance
    gain1 = transconductance * plan.rc1
    stage2 = 1 / (incremental(units, unit2, corner) / plan.units2 + plan.re2)

    terms = {
        "input pair": units.pair_sigma(unit1, corner) / math.sqrt(plan.units1),
        "stage-1 loads": share * side1 * plan.rc1 * _resistor(units, plan.load1_area) / gain1,
        "input degeneration": side1 * plan.re1 * _resistor(units, plan.degeneration1_area),
        "steering devices": math.sqrt(2) * side1 * curve.spread(plan.steering, AREA_SPREAD) / transconductance,
        "stage 2": units.pair_sigma(unit2, corner) / math.sqrt(plan.units2) / gain1,
        "stage-2 loads": side2 * _resistor(units, plan.load2_area) / (stage2 * gain1),
        "stage-2 degeneration": side2 * plan.re2 * _resistor(units, plan.degeneration2_area) / gain1,
    }
    return Offset(corner, share, gain_share, impedance, gain1, terms, plan.systematic)


# ------------------------------------------------------------------
# Gain range
# ------------------------------------------------------------------

@dataclasses.dataclass
class Range:
    corner: str
    maximum: float         # small-signal load fraction at maximum gain
    minimum: float

    @property
    def db(self):
        return 20 * math.log10(self.maximum / self.minimum)

    def misses(self):
        required = RANGE_LIMIT + MISMATCH_ALLOWANCE
        if self.db < required:
            return [f"gain range {self.db:.2f} dB < {required:g} dB ({RANGE_LIMIT:g} dB and {MISMATCH_ALLOWANCE:g} dB for mismatch)"]
        return []


def gain_range(units, plan, corner):
    """The gain-control range that the steering curve gives between the two steering settings."""
    if plan.steering_min >= plan.steering:
        raise ValueError(f"minimum-gain steering {plan.steering_min * 1e3:+.0f} mV is not below "
                         f"the maximum-gain steering {plan.steering * 1e3:+.0f} mV")
    curve = _steering(units, plan, corner)
    return Range(corner, curve.at("incremental", plan.steering), curve.at("incremental", plan.steering_min))


def minimum_gain_bound(curve, steering, figure="incremental"):
    """The steering voltage at which the range from the maximum-gain steering reaches 22 dB."""
    level = curve.at(figure, steering) * 10 ** (-(RANGE_LIMIT + MISMATCH_ALLOWANCE) / 20)
    return curve.voltage_at(figure, level, steering)


def bounds(units, plan, figure="incremental"):
    """{corner: minimum-gain bound} of the plan's quad Nx over every corner with steering curves."""
    return {corner: minimum_gain_bound(_steering(units, plan, corner), plan.steering, figure) for corner in RANGE_CORNERS}


# ------------------------------------------------------------------
# DC levels and VCE
# ------------------------------------------------------------------

@dataclasses.dataclass
class Levels:
    corner: str
    gain: str
    common_mode: str
    nodes: dict
    vce: dict

    @property
    def junction(self):
        """Base-collector voltage of the load-side steering device."""
        return self.nodes["load-side steering bases"] - self.nodes["stage-1 outputs"]

    def misses(self, check_headroom):
        found = [f"VCE of the {name} {value:.3f} V > {VCE_LIMIT} V" for name, value in self.vce.items() if value > VCE_LIMIT]
        if self.junction > JUNCTION_LIMIT:
            found.append(f"load-side base-collector {self.junction:+.3f} V > {JUNCTION_LIMIT} V")
        found += [f"VCE of the {name} {value:.3f} V is below 0.3 V" for name, value in self.vce.items() if value < 0.3]
        if check_headroom and self.nodes["stage-1 tail drain"] < TAIL_HEADROOM:
            found.append(f"stage-1 tail drain {self.nodes['stage-1 tail drain']:.3f} V < {TAIL_HEADROOM} V")
        return found


def levels(units, plan, corner, gain="maximum", common_mode="nominal"):
    vdd = spice.corner(corner).vdd
    side1, side2 = plan.i1 / 2, plan.i2 / 2
    voltage = plan.steering if gain == "maximum" else plan.steering_min
    curve = _steering(units, plan, corner)
    drop = plan.input_drop + {"nominal": 0, "lowest": plan.input_spread, "highest": -plan.input_spread}[common_mode]
    nodes = {"stage-1 outputs": vdd - curve.at("fraction", voltage) * side1 * plan.rc1,
             "load-side steering bases": vdd - plan.steering_base_drop + voltage / 2}
    nodes["steering emitters"] = nodes["load-side steering bases"] - curve.at("vbe_load", voltage)
    nodes["input-pair bases"] = vdd - drop
    nodes["input-pair emitters"] = nodes["input-pair bases"] - units.vbe(side1 / plan.units1, corner)
    nodes["stage-1 tail drain"] = nodes["input-pair emitters"] - side1 * plan.re1
    nodes["stage-2 emitters"] = nodes["stage-1 outputs"] - units.vbe(side2 / plan.units2, corner)
    nodes["stage-2 tail drain"] = nodes["stage-2 emitters"] - side2 * plan.re2
    nodes["outputs"] = vdd - side2 * plan.rc2
    vce = {"input pair": nodes["steering emitters"] - nodes["input-pair emitters"],
           "load-side steering device": nodes["stage-1 outputs"] - nodes["steering emitters"],
           "dump device": vdd - nodes["steering emitters"],
           "stage-2 pair": nodes["outputs"] - nodes["stage-2 emitters"]}
    return Levels(corner, gain, common_mode, nodes, vce)


# ------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------

@dataclasses.dataclass
class Currents:
    corner: str
    branches: dict

    @property
    def total(self):
        return sum(self.branches.values())

    def misses(self):
        return [f"supply current {self.total * 1e3:.3f} mA > {CURRENT_LIMIT * 1e3:.0f} mA"] if self.total > CURRENT_LIMIT else []


def tail_drains(units, plan, corner):
    """Highest stage-1 and stage-2 tail drain voltages over both gain settings."""
    found = [levels(units, plan, corner, gain) for gain in ("maximum", "minimum")]
    return [max(level.nodes[node] for level in found) for node in ("stage-1 tail drain", "stage-2 tail drain")]


def currents(units, plan, corner):
    """Branch currents with each tail drain at its highest over both gain settings."""
    drain1, drain2 = tail_drains(units, plan, corner)
    return Currents(corner, {
        "stage-1 tail": plan.i1 * units.mirror_ratio(plan.mirror_length, corner, drain1),
        "stage-2 tail": plan.i2 * units.mirror_ratio(plan.mirror_length, corner, drain2),
        "gain-control interface": plan.i_control,
        "reference and mirror diodes": plan.i_bias,
    })


# ------------------------------------------------------------------
# Quad Nx and unit counts
# ------------------------------------------------------------------

def steering_term(units, plan):
    """(corner, V) of the largest steering-device offset term over the offset corners."""
    return worst_corner({corner: offset(units, plan, corner).terms["steering devices"] for corner in OFFSET_CORNERS},
                        largest=True)


def maximum_gain_bound(units, plan):
    """The least maximum-gain steering, at or above the plan's and to 0.1 mV, that keeps the steering term
    within its limit at every offset corner; None when the steering curves end first."""
    def term(voltage):
        return steering_term(units, dataclasses.replace(plan, steering=voltage))[1]

    low = plan.steering
    if term(low) <= STEERING_TERM_LIMIT:
        return low
    high = min(units.steering(plan.quad_nx, corner).voltages[-1] for corner in OFFSET_CORNERS)
    if term(high) > STEERING_TERM_LIMIT:
        return None
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (low, middle) if term(middle) <= STEERING_TERM_LIMIT else (middle, high)
    return high


def millivolts_up(voltage):
    return math.ceil(round(voltage * 1e3, 6)) / 1e3


def millivolts_down(voltage):
    return math.floor(round(voltage * 1e3, 6)) / 1e3


@dataclasses.dataclass
class Quad:
    nx: int
    capacitance: float
    bound: tuple           # (corner, V) minimum-gain bound at the plan's maximum-gain steering, small-signal
    static_bound: tuple    # the same from the DC fraction
    planned_term: tuple    # (corner, V) steering term at the plan's maximum-gain steering
    steering: float        # least maximum-gain steering for the term, rounded up to 1 mV, or None
    steering_min: float    # minimum-gain bound at that steering, rounded down to 1 mV
    dump_vce: tuple        # (corner and gain, V) highest dump-device VCE at those two settings
    junction: tuple        # (corner, V) highest load-side base-collector voltage at maximum gain

    def misses(self):
        found = []
        if self.steering is None:
            found.append(f"no steering within the curves brings the steering term to {STEERING_TERM_LIMIT * 1e3:.1f} mV")
        if self.dump_vce[1] > VCE_LIMIT:
            found.append(f"dump VCE {self.dump_vce[1]:.3f} V > {VCE_LIMIT} V at {self.dump_vce[0]}")
        if self.junction[1] > JUNCTION_LIMIT:
            found.append(f"load-side base-collector {self.junction[1]:+.3f} V > {JUNCTION_LIMIT} V at {self.junction[0]}")
        return found


def quad(units, plan, nx):
    """The figures that choose the quad Nx."""
    trial = dataclasses.replace(plan, quad_nx=nx)
    bound = worst_corner(bounds(units, trial), largest=False)
    static = worst_corner(bounds(units, trial, "fraction"), largest=False)
    planned = steering_term(units, trial)
    top = maximum_gain_bound(units, trial)
    if top is not None:
        trial = dataclasses.replace(trial, steering=millivolts_up(top))
    trial = dataclasses.replace(trial, steering_min=millivolts_down(worst_corner(bounds(units, trial), largest=False)[1]))
    dumps = {f"{corner}, {gain} gain": levels(units, trial, corner, gain).vce["dump device"]
             for corner in RANGE_CORNERS for gain in ("maximum", "minimum")}
    junctions = {corner: levels(units, trial, corner).junction for corner in RANGE_CORNERS}
    return Quad(nx, COLLECTOR_CAPACITANCE[nx], bound, static, planned, trial.steering if top is not None else None,
                trial.steering_min, worst_corner(dumps, largest=True), worst_corner(junctions, largest=True))


def choose_quad(rows):
    """The row of least collector capacitance that misses nothing, or None."""
    passing = [row for row in rows if not row.misses()]
    return min(passing, key=lambda row: row.capacitance) if passing else None


def least_input_units(units, plan, units2):
    """The least even input-unit count that meets every offset target with units2 stage-2 units, or None."""
    for units1 in INPUT_UNITS:
        trial = dataclasses.replace(plan, units1=units1, units2=units2)
        if not any(offset(units, trial, corner).misses() for corner in SIGMA_TARGETS):
            return units1
    return None


def choose_counts(table, planned):
    """(units1, units2): the planned stage-2 count if it can meet the targets, else the least one that can."""
    if table.get(planned) is not None:
        return table[planned], planned
    feasible = sorted(units2 for units2, units1 in table.items() if units1 is not None)
    return (table[feasible[0]], feasible[0]) if feasible else None


# ------------------------------------------------------------------
# Second simulations
# ------------------------------------------------------------------

AGREEMENT = 0.30        # a factor of 2 is +100 % or -50 %, so +-30 % catches it

# rppd body of 260 ohm/sq and 66.9 ohm.um for both heads, from the one-square pairs at res_typ
RPPD_SHEET = 260.0
RPPD_HEADS = 66.9


class Disagreement(RuntimeError):
    pass


def agree(budget, simulated, what, tolerance=AGREEMENT):
    """The ratio simulated / budget, which must lie within the tolerance of 1."""
    if not (budget > 0 and simulated > 0 and math.isfinite(budget) and math.isfinite(simulated)):
        raise Disagreement(f"{what}: cannot compare {budget!r} with {simulated!r}")
    ratio = simulated / budget
    if abs(ratio - 1) > tolerance:
        raise Disagreement(f"{what}: simulation {simulated:.4g} against budget {budget:.4g}, ratio {ratio:.3f} "
                           f"outside 1 +- {tolerance:g}")
    return ratio


def rppd_size(resistance, area):
    """(w, l) in um of an rppd of this resistance and body area: R w = sheet l + heads, w l = area."""
    width = (RPPD_HEADS + math.sqrt(RPPD_HEADS ** 2 + 4 * resistance * RPPD_SHEET * area)) / (2 * resistance)
    return width, area / width


def input_pair_deck(units, plan, corner, samples=None, options="", only=None):
    """The input pair with its degeneration and loads, one Nx = 1 instance per unit.

    Without samples the deck prints the gain from a 1 mV input step on the
    corner's models; with samples it prints the output offset of each seed.
    The loads hang from a source that puts the collectors where the steering
    emitters would hold them.
    """
    chosen = spice.corner(corner)
    base = chosen.vdd - plan.input_drop
    found = levels(units, plan, corner).nodes
    collector = found["steering emitters"]
    load = rppd_size(plan.rc1, plan.load1_area)
    degeneration = rppd_size(plan.re1, plan.degeneration1_area)
    lines = [f"* input pair of vga_driver, {plan.units1} Nx=1 units per side, with its loads, {corner}",
             spice.header(chosen, mismatch=samples is not None, devices=("hbt", "res")).rstrip()]
    lines += [options] if options else []
    lines += [f"vtop top 0 {collector + plan.i1 / 2 * plan.rc1:.6f}",
             f"vbp bp 0 {base:.6f}",
             f"vbn bn 0 {base:.6f}",
             f"itail tail 0 {plan.i1:g}"]

    # a fresh operating point of 2 x units1 hot devices takes minutes without a start
    lines.append(".nodeset " + " ".join(f"v({node})={value:.4f}" for node, value in (
        ("cp", collector), ("cn", collector), ("ep", found["input-pair emitters"]), ("en", found["input-pair emitters"]),
        ("tail", found["stage-1 tail drain"]))))
    for name in ("p", "n"):
        lines += [f"xq{name}{k} c{name} b{name} e{name} 0 npn13G2 Nx=1" for k in range(plan.units1)]
        lines += [f"xre{name} e{name} tail 0 rppd w={degeneration[0]:.3f}u l={degeneration[1]:.3f}u b=0",
                  f"xrc{name} top c{name} 0 rppd w={load[0]:.3f}u l={load[1]:.3f}u b=0"]
    if samples is not None:
        return "\n".join(lines) + "\n" + characterise.monte_carlo(samples, [("output", "v(cn) - v(cp)")], only)
    lines += [".control", "op", "let before = v(cn) - v(cp)",
              f"alter vbp = {base + 0.5e-3:.6f}", f"alter vbn = {base - 0.5e-3:.6f}",
              "op", "let gain = (v(cn) - v(cp) - op1.before) / 1m", "print gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def input_stage_budget(units, plan, corner):
    """1-sigma input offset of the bare input pair with its loads and degeneration."""
    side1 = plan.i1 / 2
    terms = [units.pair_sigma(side1 / plan.units1, corner) / math.sqrt(plan.units1),
             side1 * input_impedance(units, plan, corner) * _resistor(units, plan.load1_area),
             side1 * plan.re1 * _resistor(units, plan.degeneration1_area)]
    return math.sqrt(sum(term ** 2 for term in terms))


def offset_against_monte_carlo(units, plan, folder, corner="tt", samples=100):
    """(budget, Monte Carlo, gain): 1-sigma input offset of the bare input pair with its loads and degeneration."""
    gain = spice.measure(input_pair_deck(units, plan, corner), folder, ["gain"], name=f"input_pair_gain_{corner}")["gain"]
    # a hot sample takes about 5 s, because every operating point needs gmin stepping
    found = characterise.retried(lambda options, only: input_pair_deck(units, plan, corner, samples, options, only),
                                 list(range(samples)), ["output"], folder, f"input_pair_samples_{corner}",
                                 timeout=max(spice.TIMEOUT, 10 * samples))
    simulated = characterise.sigma([found[sample]["output"] / gain for sample in range(samples)])
    return input_stage_budget(units, plan, corner), simulated, gain


def steering_deck(plan, corner, samples, options="", only=None):
    """Both steering pairs on ideal tails at the maximum-gain steering voltage, Monte Carlo over seeds 1..N."""
    chosen = spice.corner(corner)
    base = chosen.vdd - plan.steering_base_drop
    lines = [f"* steering pairs of vga_driver at {corner}, single Nx = {plan.quad_nx} instances",
             spice.header(chosen, mismatch=True, devices=("hbt",)).rstrip()]
    lines += [options] if options else []
    lines += [f"vdd vdd 0 {chosen.vdd:g}",
             f"vload bl 0 {base + plan.steering / 2:.6f}",
             f"vdump bd 0 {base - plan.steering / 2:.6f}"]
    for side in ("p", "n"):
        lines += [f"vl{side} vdd c{side} {characterise.LOAD_COLLECTOR_DROP:g}", f"i{side} e{side} 0 {plan.i1 / 2:g}",
                  f"xl{side} c{side} bl e{side} 0 npn13G2 Nx={plan.quad_nx}",
                  f"xd{side} vdd bd e{side} 0 npn13G2 Nx={plan.quad_nx}"]
    return "\n".join(lines) + "\n" + characterise.monte_carlo(samples, [("difference", "i(vlp) - i(vln)")], only)


def steering_against_monte_carlo(units, plan, folder, corner="slow_hot", samples=200):
    """(budget, Monte Carlo): 1-sigma difference of the two load currents from steering-device mismatch."""
    found = characterise.retried(lambda options, only: steering_deck(plan, corner, samples, options, only),
                                 list(range(samples)), ["difference"], folder, f"steering_{corner}")
    curve = _steering(units, plan, corner)
    budget = math.sqrt(2) * plan.i1 / 2 * curve.spread(plan.steering, AREA_SPREAD)
    return budget, characterise.sigma([found[sample]["difference"] for sample in range(samples)])


def mirrors_deck(plan, corner, drains):
    chosen = spice.corner(corner)
    unit = f"sg13_hv_nmos w=10u l={plan.mirror_length:g}u ng=2"
    return "\n".join([
        f"* tail mirrors of vga_driver at {corner}",
        spice.header(chosen, devices=("mos",)),
        f"iref 0 g {plan.i_ref:g}",
        f"xm0 g g 0 0 {unit} m=1",
        f"xm1 d1 g 0 0 {unit} m={plan.ratio1}",
        f"xm2 d2 g 0 0 {unit} m={plan.ratio2}",
        f"vd1 d1 0 {drains[0]:.4f}",
        f"vd2 d2 0 {drains[1]:.4f}",
        ".control", "op",
        "let tail1 = -i(vd1)", "let tail2 = -i(vd2)",
        "print tail1 tail2", ".endc", ".end"]) + "\n"


def currents_against_operating_point(units, plan, folder, corner="fast_cold"):
    """Budget and simulated tail currents at the drain voltages of the budget."""
    found = currents(units, plan, corner)
    simulated = spice.measure(mirrors_deck(plan, corner, tail_drains(units, plan, corner)), folder, ["tail1", "tail2"],
                              name=f"mirrors_{corner}")
    return {"stage-1 tail": (found.branches["stage-1 tail"], simulated["tail1"]),
            "stage-2 tail": (found.branches["stage-2 tail"], simulated["tail2"])}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def quad_report(units, plan):
    """(lines, flagged, chosen row or None) of the quad Nx choice."""
    rows = [quad(units, plan, nx) for nx in QUAD_NX]
    chosen = choose_quad(rows)
    lines = [f"== quad Nx (range {RANGE_LIMIT:g} dB + {MISMATCH_ALLOWANCE:g} dB by the curves, steering term at most "
             f"{STEERING_TERM_LIMIT * 1e3:.1f} mV)",
             f"   {'':10} {f'at {plan.steering * 1e3:+.0f} mV of maximum-gain steering':<49} own settings",
             f"   {'Nx':>3} {'Cc fF':>6} {'bound':>7} {'at':<9} {'DC':>7} {'plan':>5} {'term mV':>8} {'at':<9} "
             f"{'max mV':>7} {'min mV':>7} {'dump VCE':>9} {'at':<26} {'VBC':>6}"]
    for row in rows:
        planned = f"{PLANNED_BOUNDS[row.nx] * 1e3:+.0f}" if row.nx in PLANNED_BOUNDS else "-"
        top = f"{row.steering * 1e3:+.0f}" if row.steering is not None else "none"
        lines.append(f"   {row.nx:>3} {row.capacitance * 1e15:>6.1f} {row.bound[1] * 1e3:>+7.1f} {row.bound[0]:<9} "
                     f"{row.static_bound[1] * 1e3:>+7.1f} {planned:>5} {row.planned_term[1] * 1e3:>8.3f} "
                     f"{row.planned_term[0]:<9} {top:>7} {row.steering_min * 1e3:>+7.0f} {row.dump_vce[1]:>9.3f} "
                     f"{row.dump_vce[0]:<26} {row.junction[1]:>+6.3f}")
        lines += [f"       misses: {miss}" for miss in row.misses()]
    if chosen is None:
        lines.append("   chosen: none")
        return lines, ["quad Nx: every Nx misses"], None
    lines.append(f"   chosen: Nx = {chosen.nx}, the least collector capacitance on the stage-1 output node "
                 f"({chosen.capacitance * 1e15:.1f} fF) that misses nothing, at {chosen.steering * 1e3:+.0f} mV and "
                 f"{chosen.steering_min * 1e3:+.0f} mV of steering")
    return lines, [], chosen


def counts_report(units, plan):
    """(lines, flagged, (units1, units2) or None) of the unit counts that meet the offset targets."""
    table = {units2: least_input_units(units, plan, units2) for units2 in STAGE2_UNITS}
    targets = ", ".join(f"{SIGMA_TARGETS[corner] * 1e3:.2f} mV at {corner}" for corner in SIGMA_TARGETS)
    lines = [f"== unit counts per side at quad Nx = {plan.quad_nx} (sigma at most {targets})",
             f"   {'stage-2':>8} {'input':>6} " + " ".join(f"{corner:>9}" for corner in SIGMA_TARGETS)]
    for units2, units1 in table.items():
        if units1 is None:
            lines.append(f"   {units2:>8} {'none':>6}  (none up to {INPUT_UNITS[-1]})")
            continue
        trial = dataclasses.replace(plan, units1=units1, units2=units2)
        lines.append(f"   {units2:>8} {units1:>6} "
                     + " ".join(f"{offset(units, trial, corner).sigma * 1e3:>6.3f} mV" for corner in SIGMA_TARGETS))
    chosen = choose_counts(table, plan.units2)
    if chosen is None:
        lines.append("   chosen: none")
        return lines, ["unit counts: no count meets the offset targets"], None
    lines.append(f"   chosen: {chosen[0]} input units and {chosen[1]} stage-2 units per side")
    return lines, [], chosen


def corner_report(units, plan, corner):
    lines, flagged = [f"== {corner}"], []
    if corner in OFFSET_CORNERS:
        found = offset(units, plan, corner)
        target = SIGMA_TARGETS.get(corner)
        lines.append(f"   offset, 1 sigma at maximum gain (load fraction {found.share:.4f} DC, {found.gain_share:.4f} "
                     f"small-signal; stage-1 gain {found.gain1:.2f})")
        for name, value in found.terms.items():
            lines.append(f"     {name:22s} {value * 1e3:7.3f} mV")
        lines.append(f"     {'total':22s} {found.sigma * 1e3:7.3f} mV   "
                     + (f"target {target * 1e3:.2f} mV" if target else "no target")
                     + f", systematic allowance {found.systematic * 1e3:.2f} mV")
        flagged += [f"{corner}: {miss}" for miss in found.misses()]
    found = gain_range(units, plan, corner)
    lines.append(f"   gain range by the curves {found.db:6.2f} dB ({plan.steering * 1e3:+.0f} mV: {found.maximum:.4f}, "
                 f"{plan.steering_min * 1e3:+.0f} mV: {found.minimum:.4f})")
    flagged += [f"{corner}: {miss}" for miss in found.misses()]
    for gain in ("maximum", "minimum"):
        for common_mode in ("nominal", "lowest", "highest"):
            found = levels(units, plan, corner, gain, common_mode)
            vce = "  ".join(f"{name} {value:.2f}" for name, value in found.vce.items())
            lines.append(f"   {gain:7s} gain, {common_mode:7s} input: tail1 {found.nodes['stage-1 tail drain']:.2f} V, "
                         f"tail2 {found.nodes['stage-2 tail drain']:.2f} V, VCE {vce}")
            chosen = spice.corner(corner)
            headroom = chosen.temp <= -40 and chosen.vdd <= 2.97 and common_mode == "lowest"
            flagged += [f"{corner}, {gain} gain, {common_mode} input: {miss}" for miss in found.misses(headroom)]
    if corner in CURRENT_CORNERS:
        found = currents(units, plan, corner)
        lines.append("   supply current: " + ", ".join(f"{name} {value * 1e3:.2f}" for name, value in found.branches.items())
                     + f", total {found.total * 1e3:.2f} mA")
        flagged += [f"{corner}: {miss}" for miss in found.misses()]
    return lines, flagged


def report(units, plan, pick_quad=True, pick_steering=True, pick_counts=True):
    """(text, flagged, plan as reported): quad Nx, steering and unit counts chosen first, then every corner."""
    lines, flagged = [], []
    found, missed, row = quad_report(units, plan)
    lines += found
    flagged += missed
    if pick_quad and row is not None:
        plan = dataclasses.replace(plan, quad_nx=row.nx)
    if pick_steering:
        row = quad(units, plan, plan.quad_nx)
        plan = dataclasses.replace(plan, steering=row.steering if row.steering is not None else plan.steering,
                                   steering_min=row.steering_min)
    if pick_counts:
        found, missed, counts = counts_report(units, plan)
        lines += found
        flagged += missed
        if counts is not None:
            plan = dataclasses.replace(plan, units1=counts[0], units2=counts[1])
    lines.append(f"== plan: {plan.units1} input units, {plan.units2} stage-2 units per side, quad Nx = {plan.quad_nx}, "
                 f"steering {plan.steering * 1e3:+.0f} / {plan.steering_min * 1e3:+.0f} mV")
    for corner in RANGE_CORNERS:
        found, missed = corner_report(units, plan, corner)
        lines += found
        flagged += missed
    lines.append("flagged:" if flagged else "flagged: none")
    lines += [f"  {line}" for line in flagged]
    return "\n".join(lines), flagged, plan


def driver_plan(plan=None):
    """The plan with the sizes of the committed driver schematic (aloft_cells/driver/sizes.py)."""
    from ..driver.schematic import segment
    from ..driver.sizes import REFERENCE, SIZES as s

    def area(resistors):
        width, length = segment(resistors.resistance, resistors.segments, resistors.width)
        return resistors.segments * width * length

    return dataclasses.replace(plan or Plan(), i_ref=REFERENCE, ratio1=s.tail1, ratio2=s.tail2,
                               units1=s.input_pair.units, units2=s.stage2_pair.units, quad_nx=s.quad_nx,
                               rc1=s.load1.resistance, re1=s.degeneration1.resistance, rc2=s.load2.resistance,
                               re2=s.degeneration2.resistance, load1_area=area(s.load1),
                               degeneration1_area=area(s.degeneration1), load2_area=area(s.load2),
                               degeneration2_area=area(s.degeneration2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Budgets of vga_driver from the measured unit data.")
    parser.add_argument("--steering", type=float, help="steering voltage at maximum gain, V")
    parser.add_argument("--steering-min", type=float, help="steering voltage at minimum gain, V")
    parser.add_argument("--quad-nx", type=int, choices=QUAD_NX, help="take this quad Nx instead of choosing one")
    parser.add_argument("--units", type=int, nargs=2, metavar=("INPUT", "STAGE2"),
                        help="take these unit counts per side instead of choosing them")
    parser.add_argument("--compare", action="store_true", help="also hold the budgets against the second simulations")
    parser.add_argument("--samples", type=int, default=200, help="Monte Carlo samples of the steering pairs")
    parser.add_argument("--pair-samples", type=int, default=100, help="Monte Carlo samples of the input pair")
    parser.add_argument("--driver", action="store_true", help="start from the sizes of the committed driver schematic")
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "budgets"))
    args = parser.parse_args(argv)

    plan = driver_plan() if args.driver else Plan()
    if args.steering is not None:
        plan = dataclasses.replace(plan, steering=args.steering)
    if args.steering_min is not None:
        plan = dataclasses.replace(plan, steering_min=args.steering_min)
    if args.quad_nx is not None:
        plan = dataclasses.replace(plan, quad_nx=args.quad_nx)
    if args.units is not None:
        plan = dataclasses.replace(plan, units1=args.units[0], units2=args.units[1])
    units = Measured()
    text, flagged, plan = report(units, plan, args.quad_nx is None and not args.driver,
                                 args.steering is None and args.steering_min is None, args.units is None and not args.driver)
    print(text)

    if args.compare:
        print("== second simulations (seeds from 1)")
        for corner in ("tt", "slow_hot"):
            budget, simulated, gain = offset_against_monte_carlo(units, plan, f"{args.work}/offset", corner,
                                                                 args.pair_samples)
            print(f"   input pair and loads at {corner}, 1 sigma: budget {budget * 1e3:.3f} mV, Monte Carlo "
                  f"{simulated * 1e3:.3f} mV over {args.pair_samples} samples (gain {gain:.2f}), "
                  f"ratio {agree(budget, simulated, 'input offset'):.3f}")
        for corner in ("tt", "slow_hot"):
            budget, simulated = steering_against_monte_carlo(units, plan, f"{args.work}/steering", corner, args.samples)
            print(f"   steering load-current difference at {corner}, 1 sigma: budget {budget * 1e6:.3f} uA, "
                  f"Monte Carlo {simulated * 1e6:.3f} uA over {args.samples} samples, "
                  f"ratio {agree(budget, simulated, 'steering'):.3f}")
        for corner in ("tt", "slow_hot", "fast_cold"):
            for name, (budget, simulated) in currents_against_operating_point(units, plan, f"{args.work}/mirrors",
                                                                               corner).items():
                print(f"   {name} at {corner}: budget {budget * 1e3:.3f} mA, operating point {simulated * 1e3:.3f} mA, "
                      f"ratio {agree(budget, simulated, name, 0.05):.3f}")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
