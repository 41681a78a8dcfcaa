# ------------------------------------------------------------------
# budgets.py    offset, DC level and current budgets of vga_driver
# ------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys

from . import spice

BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15
AREA_SPREAD = 0.10        # npn13G2 area factor, 1 sigma per instance

# ------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------

SIGMA_TARGET = 0.7e-3     # input offset, 1 sigma
SYSTEMATIC_TARGET = 0.2e-3
VCE_LIMIT = 1.5
TAIL_HEADROOM = 0.8       # stage-1 tail drain at 2.97 V, -40 C, lowest input common mode
CURRENT_LIMIT = 12e-3


@dataclasses.dataclass(frozen=True)
class Plan:
    """Sizes and levels of the driver as planned."""

    i_ref: float = 100e-6
    ratio1: int = 30
    ratio2: int = 60
    i_control: float = 0.3e-3
    i_bias: float = 0.3e-3           # reference and mirror diodes, iref included
    units1: int = 48
    units2: int = 8
    rc1: float = 200.0
    re1: float = 20.0
    rc2: float = 100.0
    re2: float = 20.0
    load1_area: float = 60.0         # um2 per leg
    degeneration1_area: float = 40.0
    load2_area: float = 60.0
    steering: float = 0.090          # V at maximum gain
    steering_min: float = -0.090     # V at minimum gain
    steering_base_drop: float = 0.40
    input_drop: float = 1.20
    input_spread: float = 0.10
    systematic: float = 0.2e-3
    mirror_length: float = 1.0       # um

    @property
    def i1(self):
        return self.ratio1 * self.i_ref

    @property
    def i2(self):
        return self.ratio2 * self.i_ref


class Units:
    """Measured unit data the budgets need; see doc/unit_data.rst."""

    def vbe(self, current, corner):
        """VBE of one Nx = 2 unit at a collector current, at a corner."""
        raise NotImplementedError

    def vbe_sigma(self, current):
        """1-sigma VBE difference of two Nx = 2 units at 27 C."""
        raise NotImplementedError

    def mirror_ratio(self, length, corner, drain):
        """Output over nominal ratio of the hv-nmos mirror at a drain voltage."""
        raise NotImplementedError

    def rppd_coefficient(self):
        """Pair mismatch of rppd, sigma(dR/R) * sqrt(W L), in %um."""
        raise NotImplementedError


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


class Measured(Units):
    """Units read from unit_data.json through the characterisation readers."""

    def __init__(self, path=None):
        from . import characterise

        data = characterise.load(path or characterise.DATA)
        self.sweeps = characterise.vbe_sweep(data)
        self.sigmas = characterise.vbe_sigma_mv(data)
        self.ratios = characterise.mirror_ratio(data)
        self.coefficient = characterise.rppd_a_pct_um(data)
        self.nominal = data["mirror"]["m"]

    def vbe(self, current, corner):
        if corner not in self.sweeps:
            raise KeyError(f"no VBE sweep at {corner}")
        return _interpolate([(micro * 1e-6, level) for micro, level in self.sweeps[corner]], current, logarithmic=True)

    def vbe_sigma(self, current):
        points = sorted((micro * 1e-6, value * 1e-3) for micro, value in self.sigmas.items())
        current = min(max(current, points[0][0]), points[-1][0])
        return _interpolate(points, current, logarithmic=True)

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


# ------------------------------------------------------------------
# Steering
# ------------------------------------------------------------------

def steered(units, plan, corner, voltage, steer_units):
    """Share of a side's current in the load device for a steering voltage.

    The load and dump devices are single instances of steer_units Nx = 2
    units each, so the share is found on the measured VBE curve, which holds
    high injection and the ohmic drops.
    """
    side = plan.i1 / 2
    low, high = 1e-6, 1 - 1e-6

    def difference(share):
        return units.vbe(share * side / steer_units, corner) - units.vbe((1 - share) * side / steer_units, corner)

    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if difference(middle) < voltage else (low, middle)
    return (low + high) / 2


def steering_sensitivity(units, plan, corner, share, steer_units):
    """d(share) per unit of relative area difference between load and dump device."""
    side = plan.i1 / 2
    vt = thermal_voltage(spice.corner(corner).temp)
    resistance = (incremental(units, share * side / steer_units, corner) + incremental(units, (1 - share) * side / steer_units, corner)) / steer_units
    return vt / (side * resistance)


# ------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------

@dataclasses.dataclass
class Offset:
    corner: str
    share: float
    emitter_impedance: float
    gain1: float
    terms: dict
    systematic: float

    @property
    def sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.terms.values()))

    def misses(self):
        found = []
        if self.sigma > SIGMA_TARGET:
            found.append(f"offset sigma {self.sigma * 1e3:.2f} mV > {SIGMA_TARGET * 1e3:.2f} mV")
        if abs(self.systematic) > SYSTEMATIC_TARGET:
            found.append(f"systematic offset {self.systematic * 1e3:.2f} mV > {SYSTEMATIC_TARGET * 1e3:.2f} mV")
        return found


def offset(units, plan, corner, steer_units=4):
    """Input-referred offset contributors (1 sigma, V) at maximum gain."""
    temp = spice.corner(corner).temp
    vt = thermal_voltage(temp)
    scale = (temp + KELVIN) / (27 + KELVIN)
    side1, side2 = plan.i1 / 2, plan.i2 / 2
    impedance = vt / side1 + plan.re1
    share = steered(units, plan, corner, plan.steering, steer_units)
    transconductance = share / impedance
    gain1 = transconductance * plan.rc1
    stage2 = 1 / (vt / side2 + plan.re2)
    resistor = units.rppd_coefficient() / 100
    terms = {
        "input pair": units.vbe_sigma(side1 / plan.units1) * scale / math.sqrt(plan.units1),
        "stage-1 loads": side1 * impedance * resistor / math.sqrt(plan.load1_area),
        "input degeneration": side1 * plan.re1 * resistor / math.sqrt(plan.degeneration1_area),
        "steering devices": math.sqrt(2) * side1 * steering_sensitivity(units, plan, corner, share, steer_units)
                            * math.sqrt(2) * AREA_SPREAD / transconductance,
        "stage 2": units.vbe_sigma(side2 / plan.units2) * scale / math.sqrt(plan.units2) / gain1,
        "stage-2 loads": side2 * resistor / math.sqrt(plan.load2_area) / (stage2 * gain1),
    }
    return Offset(corner, share, impedance, gain1, terms, plan.systematic)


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

    def misses(self, check_headroom):
        found = [f"VCE of the {name} {value:.2f} V > {VCE_LIMIT} V" for name, value in self.vce.items() if value > VCE_LIMIT]
        found += [f"VCE of the {name} {value:.2f} V is below 0.3 V" for name, value in self.vce.items() if value < 0.3]
        if check_headroom and self.nodes["stage-1 tail drain"] < TAIL_HEADROOM:
            found.append(f"stage-1 tail drain {self.nodes['stage-1 tail drain']:.2f} V < {TAIL_HEADROOM} V")
        return found


def levels(units, plan, corner, gain="maximum", common_mode="nominal", steer_units=4):
    chosen = spice.corner(corner)
    vdd = chosen.vdd
    side1, side2 = plan.i1 / 2, plan.i2 / 2
    voltage = plan.steering if gain == "maximum" else plan.steering_min
    share = steered(units, plan, corner, voltage, steer_units)
    loaded = max(share, 1 - share)
    drop = plan.input_drop + {"nominal": 0, "lowest": plan.input_spread, "highest": -plan.input_spread}[common_mode]
    nodes = {"stage-1 outputs": vdd - share * side1 * plan.rc1,
             "steering bases": vdd - plan.steering_base_drop}
    nodes["steering emitters"] = nodes["steering bases"] + abs(voltage) / 2 - units.vbe(loaded * side1 / steer_units, corner)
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
        return [f"supply current {self.total * 1e3:.2f} mA > {CURRENT_LIMIT * 1e3:.0f} mA"] if self.total > CURRENT_LIMIT else []


def currents(units, plan, corner):
    """Branch currents at minimum gain, where the stage-2 tail drain sits highest."""
    low = levels(units, plan, corner, gain="minimum")
    high = levels(units, plan, corner, gain="maximum")
    drain1 = max(low.nodes["stage-1 tail drain"], high.nodes["stage-1 tail drain"])
    drain2 = max(low.nodes["stage-2 tail drain"], high.nodes["stage-2 tail drain"])
    return Currents(corner, {
        "stage-1 tail": plan.i1 * units.mirror_ratio(plan.mirror_length, corner, drain1),
        "stage-2 tail": plan.i2 * units.mirror_ratio(plan.mirror_length, corner, drain2),
        "gain-control interface": plan.i_control,
        "reference and mirror diodes": plan.i_bias,
    })


# ------------------------------------------------------------------
# Second simulations
# ------------------------------------------------------------------

AGREEMENT = 0.30        # a factor of 2 is +100 % or -50 %, so +-30 % catches it

# rppd sizes at the planned values and areas: 200 ohm on 8.8 x 6.8 um, 20 ohm on 22.8 x 1.75 um
LOAD_SIZE = ("8.8u", "6.8u")
DEGENERATION_SIZE = ("22.8u", "1.75u")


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


def input_pair_deck(plan, samples=None):
    """The bare input pair with its degeneration and loads, one instance per unit.

    Without samples the deck prints the gain from a 1 mV input step on the
    typical models; with samples it prints the output offset of each seed.
    """
    from .characterise import monte_carlo

    chosen = spice.corner("tt")
    base = chosen.vdd - plan.input_drop
    lines = [f"* input pair of vga_driver, {plan.units1} units per side, with its loads",
             spice.header(chosen, mismatch=samples is not None, devices=("hbt", "res")).rstrip(),
             f"vdd vdd 0 {chosen.vdd:g}",
             f"vbp bp 0 {base:.6f}",
             f"vbn bn 0 {base:.6f}",
             f"itail tail 0 {plan.i1:g}"]
    for name in ("p", "n"):
        lines += [f"xq{name}{k} c{name} b{name} e{name} 0 npn13G2 Nx=2" for k in range(plan.units1)]
        lines += [f"xre{name} e{name} tail 0 rppd w={DEGENERATION_SIZE[0]} l={DEGENERATION_SIZE[1]} b=0",
                  f"xrc{name} vdd c{name} 0 rppd w={LOAD_SIZE[0]} l={LOAD_SIZE[1]} b=0"]
    if samples is not None:
        return "\n".join(lines) + "\n" + monte_carlo(samples, [("output", "v(cn) - v(cp)")])
    lines += [".control", "op", "let before = v(cn) - v(cp)",
              f"alter vbp = {base + 0.5e-3:.6f}", f"alter vbn = {base - 0.5e-3:.6f}",
              "op", "let gain = (v(cn) - v(cp) - op1.before) / 1m", "print gain", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_against_monte_carlo(units, plan, folder, samples=100):
    """(budget, Monte Carlo, gain): 1-sigma input offset of the bare input pair with its loads and degeneration."""
    from .characterise import sigma

    gain = spice.measure(input_pair_deck(plan), folder, ["gain"], name="input_pair_gain")["gain"]
    keys = [f"output{sample}" for sample in range(samples)]
    found = spice.measure(input_pair_deck(plan, samples), folder, keys, name="input_pair_samples")
    simulated = sigma([found[key] / gain for key in keys])
    terms = offset(units, plan, "tt").terms
    budget = math.sqrt(sum(terms[name] ** 2 for name in ("input pair", "stage-1 loads", "input degeneration")))
    return budget, simulated, gain


def steering_deck(plan, corner, samples, steer_units=4):
    """Both steering pairs on ideal tails at the maximum-gain steering voltage, Monte Carlo over seeds 1..N."""
    from .characterise import monte_carlo

    chosen = spice.corner(corner)
    base = chosen.vdd - plan.steering_base_drop
    nx = 2 * steer_units
    lines = [f"* steering pairs of vga_driver at {corner}, single Nx = {nx} instances",
             spice.header(chosen, mismatch=True, devices=("hbt",)).rstrip(),
             f"vdd vdd 0 {chosen.vdd:g}",
             f"vload bl 0 {base + plan.steering / 2:.6f}",
             f"vdump bd 0 {base - plan.steering / 2:.6f}"]
    for side in ("p", "n"):
        lines += [f"vl{side} vdd c{side} 0", f"i{side} e{side} 0 {plan.i1 / 2:g}",
                  f"xl{side} c{side} bl e{side} 0 npn13G2 Nx={nx}", f"xd{side} vdd bd e{side} 0 npn13G2 Nx={nx}"]
    return "\n".join(lines) + "\n" + monte_carlo(samples, [("difference", "i(vlp) - i(vln)")])


def steering_against_monte_carlo(units, plan, folder, corner="slow_hot", samples=200, steer_units=4):
    """(budget, Monte Carlo): 1-sigma difference of the two load currents from steering-device mismatch."""
    from .characterise import sigma

    keys = [f"difference{sample}" for sample in range(samples)]
    found = spice.measure(steering_deck(plan, corner, samples, steer_units), folder, keys, name=f"steering_{corner}")
    share = steered(units, plan, corner, plan.steering, steer_units)
    budget = math.sqrt(2) * plan.i1 / 2 * steering_sensitivity(units, plan, corner, share, steer_units) * math.sqrt(2) * AREA_SPREAD
    return budget, sigma([found[key] for key in keys])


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
    drains = [max(levels(units, plan, corner, gain).nodes[node] for gain in ("maximum", "minimum"))
              for node in ("stage-1 tail drain", "stage-2 tail drain")]
    simulated = spice.measure(mirrors_deck(plan, corner, drains), folder, ["tail1", "tail2"], name=f"mirrors_{corner}")
    return {"stage-1 tail": (found.branches["stage-1 tail"], simulated["tail1"]),
            "stage-2 tail": (found.branches["stage-2 tail"], simulated["tail2"])}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def report(units, plan, names):
    lines, flagged = [], []
    for corner in names:
        found = offset(units, plan, corner)
        lines.append(f"== {corner}")
        lines.append(f"   offset, 1 sigma at maximum gain (steered share {found.share:.3f}, stage-1 gain {found.gain1:.2f})")
        for name, value in found.terms.items():
            lines.append(f"     {name:22s} {value * 1e3:7.3f} mV")
        lines.append(f"     {'total':22s} {found.sigma * 1e3:7.3f} mV   systematic allowance {found.systematic * 1e3:.2f} mV")
        flagged += [f"{corner}: {miss}" for miss in found.misses()]
        for gain in ("maximum", "minimum"):
            for common_mode in ("nominal", "lowest", "highest"):
                found = levels(units, plan, corner, gain, common_mode)
                vce = "  ".join(f"{name} {value:.2f}" for name, value in found.vce.items())
                lines.append(f"   {gain:7s} gain, {common_mode:7s} input: tail1 {found.nodes['stage-1 tail drain']:.2f} V, "
                             f"tail2 {found.nodes['stage-2 tail drain']:.2f} V, VCE {vce}")
                headroom = spice.corner(corner).temp <= -40 and spice.corner(corner).vdd <= 2.97 and common_mode == "lowest"
                flagged += [f"{corner}, {gain} gain, {common_mode} input: {miss}" for miss in found.misses(headroom)]
        found = currents(units, plan, corner)
        lines.append("   supply current: " + ", ".join(f"{name} {value * 1e3:.2f}" for name, value in found.branches.items())
                     + f", total {found.total * 1e3:.2f} mA")
        flagged += [f"{corner}: {miss}" for miss in found.misses()]
    lines.append("flagged:" if flagged else "flagged: none")
    lines += [f"  {line}" for line in flagged]
    return "\n".join(lines), flagged


def main(argv=None):
    parser = argparse.ArgumentParser(description="Budgets of vga_driver from the measured unit data.")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_hot", "fast_cold", "slow_cold", "fast_hot_low"])
    parser.add_argument("--steering", type=float, help="steering voltage at maximum gain, V")
    parser.add_argument("--compare", action="store_true", help="also hold the budgets against two simulations")
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "budgets"))
    args = parser.parse_args(argv)
    plan = Plan() if args.steering is None else dataclasses.replace(Plan(), steering=args.steering, steering_min=-args.steering)
    units = Measured()
    text, flagged = report(units, plan, args.corners)
    print(text)
    if args.compare:
        budget, simulated, gain = offset_against_monte_carlo(units, plan, f"{args.work}/offset")
        print(f"input pair and loads, 1 sigma: budget {budget * 1e3:.3f} mV, Monte Carlo {simulated * 1e3:.3f} mV "
              f"(100 samples, gain {gain:.2f}), ratio {agree(budget, simulated, 'input offset'):.3f}")
        for corner in ("tt", "slow_hot"):
            budget, simulated = steering_against_monte_carlo(units, plan, f"{args.work}/steering", corner)
            print(f"steering load-current difference at {corner}, 1 sigma: budget {budget * 1e6:.2f} uA, "
                  f"Monte Carlo {simulated * 1e6:.2f} uA (200 samples), ratio {agree(budget, simulated, 'steering'):.3f}")
        for name, (budget, simulated) in currents_against_operating_point(units, plan, f"{args.work}/mirrors").items():
            print(f"{name} at fast_cold: budget {budget * 1e3:.3f} mA, operating point {simulated * 1e3:.3f} mA, "
                  f"ratio {agree(budget, simulated, name, 0.05):.3f}")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
