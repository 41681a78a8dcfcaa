# ------------------------------------------------------------------
# characterise.py   unit figures of the kit devices, and their reader
# ------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import re
import sys
import time
from pathlib import Path

from . import spice

DATA = Path(__file__).with_name("unit_data.json")
WORK = spice.ROOT / "build" / "characterise"
COMMAND = "python -m aloft_cells.analysis.characterise"
PARTS = ("pair", "vbe", "mirror", "rppd", "unit_pair", "unit_vbe", "steering")
KELVIN = 273.15

SAMPLES = 2000
MINIMUM_SAMPLES = 200
CONFIDENCE = 0.95
BAND_CONFIDENCE = 0.999

PAIR_RUNS = [(2, 50e-6), (2, 100e-6), (2, 400e-6), (1, 60e-6)]
SWEEP_CURRENTS = [20e-6 * 10 ** (step / 5) for step in range(11)]
OPERATING_CURRENTS = [47e-6, 375e-6]

MIRROR_WIDTH = 10.0      # the unit of hvnmos_tail_mirror: two 5 um fingers
MIRROR_FINGERS = 2
MIRROR_RATIO = 60
MIRROR_REFERENCE = 100e-6
MIRROR_LENGTHS = [0.45, 1.0]
DRAIN_START, DRAIN_STOP, DRAIN_STEP = 0.6, 2.7, 0.05
DRAIN_LOW, DRAIN_HIGH = 0.9, 2.4
DENSITY_WIDTHS = [1.0, 2.0, 4.0, 10.0]
GATE_PAIR_LENGTH = 1.0

RPPD_WIDTHS = [0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0]
RPPD_SQUARES = 1.0
RPPD_CURRENT = 10e-6

# driver operating points: 2 mA a side over 96 input units, 3 mA a side over 12 stage-2 units
INPUT_UNIT_CURRENT = 2e-3 / 96
STAGE2_UNIT_CURRENT = 3e-3 / 12
UNIT_PAIR_CURRENTS = [INPUT_UNIT_CURRENT, STAGE2_UNIT_CURRENT]
UNIT_PAIR_CORNERS = ("tt", "slow_hot", "fast_cold")
UNIT_SWEEP_CURRENTS = [5e-6 * 10 ** (step / 5) for step in range(14)]

STEERING_CORNERS = ("tt", "slow_hot", "fast_cold", *spice.CROSSINGS)
STEERING_NX = (1, 2, 4, 8)
STEERING_TAIL = 2e-3
STEERING_START, STEERING_STOP, STEERING_STEP = -0.25, 0.25, 0.005
STEERING_BASE_DROP = 0.40
LOAD_COLLECTOR_DROP = 0.30
STEERING_FREQUENCY = 100e6
TAIL_STEP = 0.01
STEERING_TOLERANCES = ".options reltol=1e-6 vntol=1e-10 abstol=1e-15"
STEERING_FIGURES = ("fraction", "dump", "vbe", "static", "staticdump", "emitter", "incremental", "incrementaldump",
                    "emitterac")

# An operating point started from scratch fails now and then on hot devices
# (self-heating), and a change of 1e-16 V in a source can decide it. Such points are run again with the next option set, which
# changes the path to the solution; a gmin of 1e-13 S or less moves no figure
# by more than a part in 1e8.
RETRY_OPTIONS = ("", ".options gmin=1e-13", ".options noopiter", ".options gmin=1e-15", ".options itl1=500",
                 ".options noopiter gmin=1e-13")


class UnitDataError(ValueError):
    """unit_data.json is missing, unreadable or lacks a figure."""


# ------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------

def _finite(values):
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("non-finite sample")
    return values


def mean(values):
    values = _finite(values)
    if not values:
        raise ValueError("no samples")
    return math.fsum(values) / len(values)


def sigma(values):
    """Sample standard deviation (N - 1 in the denominator)."""
    values = _finite(values)
    if len(values) < 2:
        raise ValueError(f"sigma needs at least 2 samples, got {len(values)}")
    centre = mean(values)
    return math.sqrt(math.fsum((value - centre) ** 2 for value in values) / (len(values) - 1))


def gamma_p(a, x):
    """Regularised lower incomplete gamma function P(a, x)."""
    if a <= 0 or x < 0:
        raise ValueError(f"gamma_p({a}, {x}) is undefined")
    if x == 0:
        return 0.0
    scale = math.exp(-x + a * math.log(x) - math.lgamma(a))

    # series below a + 1, continued fraction above
    if x < a + 1:
        term = total = 1 / a
        denominator = a
        for _ in range(100000):
            denominator += 1
            term *= x / denominator
            total += term
            if abs(term) < abs(total) * 1e-15:
                return total * scale
        raise ArithmeticError(f"gamma_p({a}, {x}) series did not converge")
    tiny = 1e-300
    b = x + 1 - a
    c = 1 / tiny
    d = 1 / b
    fraction = d
    for step in range(1, 100000):
        an = -step * (step - a)
        b += 2
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1 / d
        delta = d * c
        fraction *= delta
        if abs(delta - 1) < 1e-15:
            return 1 - scale * fraction
    raise ArithmeticError(f"gamma_p({a}, {x}) fraction did not converge")


def chi2_quantile(probability, dof):
    """x with P(chi-square of dof degrees of freedom <= x) = probability."""
    if not 0 < probability < 1 or dof < 1:
        raise ValueError(f"no chi-square quantile for p = {probability}, dof = {dof}")
    low, high = 0.0, dof + 10 * math.sqrt(2 * dof) + 100
    for _ in range(200):
        middle = (low + high) / 2
        if gamma_p(dof / 2, middle / 2) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_interval(value, samples, confidence=CONFIDENCE):
    """(low, high) confidence interval of the true sigma, given a sample sigma of N samples."""
    if samples < 2:
        raise ValueError(f"an interval needs at least 2 samples, got {samples}")
    dof = samples - 1
    tail = (1 - confidence) / 2
    return value * math.sqrt(dof / chi2_quantile(1 - tail, dof)), value * math.sqrt(dof / chi2_quantile(tail, dof))


def sigma_band(reference, samples, confidence=BAND_CONFIDENCE):
    """(low, high) range that the sample sigma of N samples falls in when the true sigma is reference."""
    if samples < 2:
        raise ValueError(f"a band needs at least 2 samples, got {samples}")
    dof = samples - 1
    tail = (1 - confidence) / 2
    return reference * math.sqrt(chi2_quantile(tail, dof) / dof), reference * math.sqrt(chi2_quantile(1 - tail, dof) / dof)


def within_band(value, samples, reference, confidence=BAND_CONFIDENCE):
    low, high = sigma_band(reference, samples, confidence)
    return low <= value <= high


def area_fit(areas, sigmas):
    """A of sigma = A / sqrt(area), least squares on the relative error; returns (A, residuals)."""
    areas, sigmas = _finite(areas), _finite(sigmas)
    if len(areas) != len(sigmas):
        raise ValueError(f"{len(areas)} areas against {len(sigmas)} sigmas")
    if len(areas) < 2:
        raise ValueError("the area fit needs at least 2 points")
    if min(areas) <= 0 or min(sigmas) <= 0:
        raise ValueError("areas and sigmas must be positive")

    # each sample sigma has a relative spread, so the points are weighted by 1 / sigma
    ratios = [1 / math.sqrt(area) / value for area, value in zip(areas, sigmas)]
    coefficient = math.fsum(ratios) / math.fsum(ratio * ratio for ratio in ratios)
    residuals = [coefficient * ratio - 1 for ratio in ratios]
    return coefficient, residuals


def worst(residuals):
    """The residual of largest magnitude, sign kept."""
    if not residuals:
        raise ValueError("no residuals")
    return max(residuals, key=abs)


def significant(value, digits=6):
    return float(f"{value:.{digits}g}")


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def monte_carlo(samples, printed, only=None):
    """Control loop over seeds 1..N; each pass redraws every mismatch parameter and prints its figures.

    With only, a list of sample indices, just those samples are drawn, each
    from the same seed as in the full loop.
    """
    # ngspice refuses seed 0 and falls back to a process-dependent seed, so the seeds start at 1.
    # Every pass drops its plot, because ngspice slows with each plot it keeps.
    if only is not None:
        lines = [".control", "set numdgt=12"]
        for sample in only:
            lines += [f"setseed {sample + 1}", "mc_source", "op"]
            lines += [f"let {name}{sample} = {expression}\nprint {name}{sample}" for name, expression in printed]
            lines.append("destroy all")
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    lines = "\n".join(f"  let {name}$&sample = {expression}\n  print {name}$&sample" for name, expression in printed)
    return f""".control
set numdgt=12
let sample = 0
let samples = {samples}
while sample < samples
  let seed = sample + 1
  setseed $&seed
  mc_source
  op
{lines}
  destroy all
  let sample = sample + 1
end
.endc
.end
"""


def retried(build, points, figures, folder, name, timeout=spice.TIMEOUT):
    """{point: {figure: value}} for every point, a point that printed nothing run again with the next option set.

    build(options, points) gives the deck, in which each point prints every
    figure as figure<point>; points is None on the first pass, for all.
    """
    accepted, output = {}, ""
    for attempt, options in enumerate(RETRY_OPTIONS):
        missing = [point for point in points if point not in accepted]
        if not missing:
            break
        output = spice.run(build(options, missing if attempt else None), folder,
                           name=f"{name}_{attempt}" if attempt else name, timeout=timeout, strict=False)
        found = spice.figures(output)
        for point in missing:
            if all(f"{figure}{point}" in found for figure in figures):
                accepted[point] = {figure: found[f"{figure}{point}"] for figure in figures}
    if missing := [point for point in points if point not in accepted]:
        trouble = spice.trouble(output)
        raise spice.SimulationError(f"{folder}/{name}: nothing printed at {len(missing)} point(s) after "
                                    f"{len(RETRY_OPTIONS)} option sets, first {missing[0]}"
                                    + (f" ({trouble})" if trouble else ""))
    return accepted


def pair_deck(current, nx, samples, corner=None, options="", only=None):
    corner = corner or spice.corner("tt")
    return (f"* npn13G2 unit pair, Nx={nx}, {current * 1e6:g} uA per unit, {corner.name}, Monte Carlo\n"
            + spice.header(corner, mismatch=True, devices=("hbt",))
            + (f"{options}\n" if options else "")
            + f"i1 0 b1 {current:g}\ni2 0 b2 {current:g}\n"
            + f"xq1 b1 b1 0 0 npn13G2 Nx={nx}\nxq2 b2 b2 0 0 npn13G2 Nx={nx}\n"
            + monte_carlo(samples, [("dvbe", "v(b1) - v(b2)")], only))


def pair_mismatch(current, nx, samples, folder, corner=None):
    """VBE difference of a diode-connected unit pair, one value per seed, in volts."""
    name = f"pair_nx{nx}_{current * 1e6:g}u" + (f"_{corner.name}" if corner else "")
    found = retried(lambda options, only: pair_deck(current, nx, samples, corner, options, only),
                    list(range(samples)), ["dvbe"], folder, name)
    return [found[sample]["dvbe"] for sample in range(samples)]


def vbe_deck(corner, currents, nx=2):
    lines = [f"* npn13G2 Nx={nx} VBE over current, {corner.name}"]
    lines.append(spice.header(corner, devices=("hbt",)).rstrip())
    for index, current in enumerate(currents):
        lines.append(f"i{index} 0 b{index} {current:.6g}")
        lines.append(f"vc{index} b{index} c{index} 0")
        lines.append(f"xq{index} c{index} b{index} 0 0 npn13G2 Nx={nx}")
    lines += [".control", "set numdgt=12", "op"]
    for index in range(len(currents)):
        lines.append(f"let vbe{index} = v(b{index})")
        lines.append(f"let ic{index} = i(vc{index})")
        lines.append(f"print vbe{index} ic{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbe_levels(corner, currents, folder, nx=2):
    """[(VBE, collector current)] of diode-connected units at the forced currents."""
    keys = [f"{kind}{index}" for index in range(len(currents)) for kind in ("vbe", "ic")]
    found = spice.measure(vbe_deck(corner, currents, nx), folder, keys, name=f"vbe_nx{nx}_{corner.name}")
    return [(found[f"vbe{index}"], found[f"ic{index}"]) for index in range(len(currents))]


def mirror_deck(corner, length, width=MIRROR_WIDTH):
    unit = f"sg13_hv_nmos w={width:g}u l={length:g}u ng={MIRROR_FINGERS}"
    return (f"* sg13_hv_nmos 1:{MIRROR_RATIO} mirror, l={length:g}u, {corner.name}, drain sweep\n"
            + spice.header(corner, devices=("mos",))
            + f"iref 0 g {MIRROR_REFERENCE:g}\n"
            + f"xm0 g g 0 0 {unit} m=1\n"
            + f"xm1 d g 0 0 {unit} m={MIRROR_RATIO}\n"
            + f"vd d 0 {DRAIN_START:g}\n"
            + f""".control
set numdgt=12
dc vd {DRAIN_START:g} {DRAIN_STOP:g} {DRAIN_STEP:g}
let drain = v(d)
let output = -i(vd)
let gate = v(g)
let point = 0
let points = length(drain)
while point < points
  let drain$&point = drain[point]
  let output$&point = output[point]
  let gate$&point = gate[point]
  print drain$&point output$&point gate$&point
  let point = point + 1
end
.endc
.end
""")


def mirror_sweep(corner, length, folder, width=MIRROR_WIDTH):
    """[(drain voltage, output current, gate voltage)] over the drain sweep."""
    points = round((DRAIN_STOP - DRAIN_START) / DRAIN_STEP) + 1
    keys = [f"{kind}{point}" for point in range(points) for kind in ("drain", "output", "gate")]
    found = spice.measure(mirror_deck(corner, length, width), folder, keys, name=f"mirror_w{width:g}_l{length:g}_{corner.name}")
    return [(found[f"drain{point}"], found[f"output{point}"], found[f"gate{point}"]) for point in range(points)]


def gate_pair_deck(length, samples):
    unit = f"sg13_hv_nmos w={MIRROR_WIDTH:g}u l={length:g}u ng={MIRROR_FINGERS} m=1"
    return (f"* sg13_hv_nmos unit pair, l={length:g}u, {MIRROR_REFERENCE * 1e6:g} uA per unit, Monte Carlo\n"
            + spice.header(spice.corner("tt"), mismatch=True, devices=("mos",))
            + f"i1 0 g1 {MIRROR_REFERENCE:g}\ni2 0 g2 {MIRROR_REFERENCE:g}\n"
            + f"xm1 g1 g1 0 0 {unit}\nxm2 g2 g2 0 0 {unit}\n"
            + monte_carlo(samples, [("dvgs", "v(g1) - v(g2)")]))


def gate_mismatch(length, samples, folder):
    """VGS difference of a diode-connected unit pair of the mirror, one value per seed, in volts."""
    keys = [f"dvgs{sample}" for sample in range(samples)]
    found = spice.measure(gate_pair_deck(length, samples), folder, keys, name=f"gate_pair_l{length:g}")
    return [found[key] for key in keys]


def at_drain(sweep, voltage):
    for drain, output, _ in sweep:
        if abs(drain - voltage) < 1e-6:
            return output
    raise ValueError(f"the sweep has no point at {voltage} V")


def rppd_deck(corner, samples=None):
    lines = [f"* rppd equal pairs, {RPPD_SQUARES:g} square, {'Monte Carlo' if samples else 'nominal'}"]
    lines.append(spice.header(corner, mismatch=bool(samples), devices=("res",)).rstrip())
    for index, width in enumerate(RPPD_WIDTHS):
        length = width * RPPD_SQUARES
        for side in ("a", "b"):
            lines.append(f"i{side}{index} 0 {side}{index} {RPPD_CURRENT:g}")
            lines.append(f"xr{side}{index} {side}{index} 0 0 rppd w={width:g}u l={length:g}u b=0")
    printed = [(f"{side}{index}_", f"v({side}{index}) / {RPPD_CURRENT:g}")
               for index in range(len(RPPD_WIDTHS)) for side in ("a", "b")]
    if samples:
        return "\n".join(lines) + "\n" + monte_carlo(samples, printed)
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"let {name} = {expression}\nprint {name}" for name, expression in printed]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rppd_resistances(corner, folder, samples=None):
    """{width: [(R_a, R_b) per sample]}; one nominal sample when samples is None."""
    count = samples or 1
    suffix = (lambda sample: str(sample)) if samples else (lambda sample: "")
    keys = {width: [(f"a{index}_{suffix(sample)}", f"b{index}_{suffix(sample)}") for sample in range(count)]
            for index, width in enumerate(RPPD_WIDTHS)}
    names = [name for pairs in keys.values() for pair in pairs for name in pair]
    found = spice.measure(rppd_deck(corner, samples), folder, names, name="rppd_mc" if samples else "rppd_nominal")
    return {width: [(found[a], found[b]) for a, b in pairs] for width, pairs in keys.items()}


def steering_points():
    return round((STEERING_STOP - STEERING_START) / STEERING_STEP) + 1


def steering_voltage(index):
    return STEERING_START + index * STEERING_STEP


def steering_deck(corner, nx, indices, options=""):
    """One steering pair on an ideal tail, stepped over the listed points of the steering sweep."""
    lines = [f"* npn13G2 steering pair, single Nx={nx} instances, {STEERING_TAIL * 1e3:g} mA tail, {corner.name}",
             spice.header(corner, devices=("hbt",)).rstrip()]
    lines += [STEERING_TOLERANCES] + ([options] if options else [])
    lines += [f"vdd vdd 0 {corner.vdd:g}",
              f"vcm cm 0 {corner.vdd - STEERING_BASE_DROP:g}",
              "vs s 0 0",
              "el bl cm s 0 0.5",
              "ed bd cm s 0 -0.5",
              f"vl vdd cl {LOAD_COLLECTOR_DROP:g}",
              "vd vdd cd 0",
              f"xl cl bl e 0 npn13G2 Nx={nx}",
              f"xd cd bd e 0 npn13G2 Nx={nx}",
              f"itail e 0 dc {STEERING_TAIL:g} ac 1"]

    # Every point is a three-point DC sweep of the tail about its value, for the
    # static figures, and a one-frequency AC run. The static slopes come from
    # the DC sweep, because ngspice's AC result of the self-heating npn13G2
    # turns the thermal part of dVBE/dI the wrong way below a few MHz.
    low, high, step = STEERING_TAIL * (1 - TAIL_STEP), STEERING_TAIL * (1 + TAIL_STEP), STEERING_TAIL * TAIL_STEP
    span = 2 * step
    lines += [".control", "set numdgt=12"]
    for index in indices:
        lines += [f"alter vs = {steering_voltage(index):.6g}",
                  f"dc itail {low:.9g} {high:.9g} {step:.9g}",
                  f"let fraction{index} = i(vl)[1] / {STEERING_TAIL:g}",
                  f"let dump{index} = i(vd)[1] / {STEERING_TAIL:g}",
                  f"let vbe{index} = v(bl)[1] - v(e)[1]",
                  f"let static{index} = (i(vl)[2] - i(vl)[0]) / {span:.9g}",
                  f"let staticdump{index} = (i(vd)[2] - i(vd)[0]) / {span:.9g}",
                  f"let emitter{index} = (v(e)[0] - v(e)[2]) / {span:.9g}",
                  f"print fraction{index} dump{index} vbe{index} static{index} staticdump{index} emitter{index}",
                  f"ac lin 1 {STEERING_FREQUENCY:g} {STEERING_FREQUENCY:g}",
                  f"let incremental{index} = mag(i(vl))",
                  f"let incrementaldump{index} = mag(i(vd))",
                  f"let emitterac{index} = mag(v(e))",
                  f"print incremental{index} incrementaldump{index} emitterac{index}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def steering_sweep(corner, nx, folder):
    """{figure: [value per point]} of one steering pair over the steering sweep."""
    points = list(range(steering_points()))
    found = retried(lambda options, only: steering_deck(corner, nx, points if only is None else only, options),
                    points, STEERING_FIGURES, folder, f"steering_nx{nx}_{corner.name}")
    return {figure: [found[point][figure] for point in points] for figure in STEERING_FIGURES}


# ------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------

def part_pair(samples, work):
    runs = []
    for nx, current in PAIR_RUNS:
        values = [value * 1e3 for value in pair_mismatch(current, nx, samples, work / "pair")]
        spread = sigma(values)
        low, high = sigma_interval(spread, samples)
        runs.append({"nx": nx, "current_ua": significant(current * 1e6), "sigma_mv": significant(spread),
                     "sigma_low_mv": significant(low), "sigma_high_mv": significant(high),
                     "mean_mv": significant(mean(values)), "largest_mv": significant(worst(values))})
    return {
        "bench": "two diode-connected npn13G2 units, each fed by its own ideal current source, emitter and substrate at 0 V",
        "figure": "VBE difference v(b1) - v(b2)",
        "section": "hbt_typ_mismatch",
        "temp": spice.corner("tt").temp,
        "samples": samples,
        "seeds": [1, samples],
        "confidence": CONFIDENCE,
        "runs": runs,
    }


def _typical(temp, name):
    return dataclasses.replace(spice.corner("tt"), name=name, temp=float(temp))


def vbe_conditions():
    return [_typical(-40, "typ_cold"), spice.corner("tt"), _typical(125, "typ_hot"),
            spice.corner("fast_cold"), spice.corner("slow_hot"), spice.corner("slow_cold"), spice.corner("fast_hot_low")]


def part_vbe(work):
    currents = SWEEP_CURRENTS + OPERATING_CURRENTS
    sweeps, operating = [], {}
    for corner in vbe_conditions():
        name = corner.name
        levels = vbe_levels(corner, currents, work / "vbe")
        swept = levels[:len(SWEEP_CURRENTS)]
        sweeps.append({"name": name, "section": f"hbt_{corner.hbt}", "temp": corner.temp,
                       "current_ua": [significant(current * 1e6, 4) for current in SWEEP_CURRENTS],
                       "vbe_v": [significant(vbe) for vbe, _ in swept],
                       "collector_ua": [significant(collector * 1e6) for _, collector in swept]})
        operating[name] = {"section": f"hbt_{corner.hbt}", "temp": corner.temp,
                           "vbe_v": {f"{current * 1e6:g}": significant(vbe)
                                     for current, (vbe, _) in zip(OPERATING_CURRENTS, levels[len(SWEEP_CURRENTS):])}}
    return {
        "bench": "diode-connected npn13G2 Nx=2 units, one per forced current (collector plus base current)",
        "nx": 2,
        "sweeps": sweeps,
        "operating": operating,
    }


def _change(sweep):
    low, high = at_drain(sweep, DRAIN_LOW) / MIRROR_REFERENCE, at_drain(sweep, DRAIN_HIGH) / MIRROR_REFERENCE
    return {"ratio_low": significant(low), "ratio_high": significant(high),
            "change_pct": significant(100 * (high - low) / low),
            "error_high_pct": significant(100 * (high / MIRROR_RATIO - 1))}


def part_mirror(samples, work):
    runs = []
    for length in MIRROR_LENGTHS:
        for corner_name in ("tt", "fast_cold", "slow_hot") + (("slow_cold", "fast_hot_low") if length >= 1 else ()):
            corner = spice.corner(corner_name)
            sweep = mirror_sweep(corner, length, work / "mirror")
            runs.append({"length_um": length, "corner": corner_name, "section": f"mos_{corner.mos}", "temp": corner.temp,
                         "gate_v": significant(sweep[0][2]),
                         "ratio": [significant(output / MIRROR_REFERENCE) for _, output, _ in sweep]} | _change(sweep))

    # the drain-voltage change rises as the unit leaves strong inversion, so the width is swept at the same reference
    widths = []
    for length in MIRROR_LENGTHS:
        for width in DENSITY_WIDTHS:
            sweep = mirror_sweep(spice.corner("fast_cold"), length, work / "mirror", width)
            widths.append({"length_um": length, "width_um": width, "corner": "fast_cold",
                           "gate_v": significant(sweep[0][2])} | _change(sweep))

    values = [value * 1e3 for value in gate_mismatch(GATE_PAIR_LENGTH, samples, work / "mirror")]
    spread = sigma(values)
    low, high = sigma_interval(spread, samples)
    return {
        "bench": "reference unit diode-connected on an ideal current source, output of m units at a swept drain voltage",
        "device": "sg13_hv_nmos",
        "width_um": MIRROR_WIDTH,
        "ng": MIRROR_FINGERS,
        "m": MIRROR_RATIO,
        "reference_ua": significant(MIRROR_REFERENCE * 1e6),
        "drain_low_v": DRAIN_LOW,
        "drain_high_v": DRAIN_HIGH,
        "drain_v": [significant(DRAIN_START + point * DRAIN_STEP, 4)
                    for point in range(round((DRAIN_STOP - DRAIN_START) / DRAIN_STEP) + 1)],
        "runs": runs,
        "widths": widths,
        "gate_pair": {"bench": "two diode-connected units of the mirror, each on its own reference current source",
                      "figure": "VGS difference v(g1) - v(g2)", "section": "mos_tt_mismatch",
                      "length_um": GATE_PAIR_LENGTH, "width_um": MIRROR_WIDTH, "current_ua": significant(MIRROR_REFERENCE * 1e6),
                      "samples": samples, "seeds": [1, samples], "confidence": CONFIDENCE,
                      "sigma_mv": significant(spread), "sigma_low_mv": significant(low), "sigma_high_mv": significant(high),
                      "mean_mv": significant(mean(values))},
    }


def part_rppd(samples, work):
    corner = spice.corner("tt")
    nominal = rppd_resistances(corner, work / "rppd")
    drawn = rppd_resistances(corner, work / "rppd", samples)
    pairs = []
    for width in RPPD_WIDTHS:
        length = width * RPPD_SQUARES
        differences = [100 * (a - b) / ((a + b) / 2) for a, b in drawn[width]]
        spread = sigma(differences)
        low, high = sigma_interval(spread, samples)
        single = [value for pair in drawn[width] for value in pair]
        reference = nominal[width][0][0]
        pairs.append({"width_um": width, "length_um": length, "area_um2": significant(width * length),
                      "nominal_ohm": significant(reference), "mean_ohm": significant(mean(single)),
                      "mean_shift_pct": significant(100 * (mean(single) / reference - 1)),
                      "sigma_pct": significant(spread), "sigma_low_pct": significant(low), "sigma_high_pct": significant(high),
                      "mean_pct": significant(mean(differences))})
    coefficient, residuals = area_fit([pair["area_um2"] for pair in pairs], [pair["sigma_pct"] for pair in pairs])
    for pair, residual in zip(pairs, residuals):
        pair["fit_residual_pct"] = significant(100 * residual, 3)
    return {
        "bench": "pairs of equal rppd resistors, each fed by its own ideal current source, b=0",
        "figure": "(R_a - R_b) / mean(R_a, R_b), drawn w and l",
        "section": "res_typ_mismatch",
        "nominal_section": "res_typ",
        "temp": corner.temp,
        "squares": RPPD_SQUARES,
        "current_ua": significant(RPPD_CURRENT * 1e6),
        "samples": samples,
        "seeds": [1, samples],
        "confidence": CONFIDENCE,
        "pairs": pairs,
        "fit": {"form": "sigma(dR/R) = A / sqrt(W L)", "weighting": "relative error",
                "a_pct_um": significant(coefficient, 4),
                "worst_residual_pct": significant(100 * worst(residuals), 3)},
    }


def part_unit_pair(samples, work):
    runs = []
    for name in UNIT_PAIR_CORNERS:
        corner = spice.corner(name)
        for current in UNIT_PAIR_CURRENTS:
            values = [value * 1e3 for value in pair_mismatch(current, 1, samples, work / "unit_pair", corner)]
            spread = sigma(values)
            low, high = sigma_interval(spread, samples)
            runs.append({"corner": name, "section": f"hbt_{corner.hbt}_mismatch", "temp": corner.temp,
                         "current_ua": significant(current * 1e6), "sigma_mv": significant(spread),
                         "sigma_low_mv": significant(low), "sigma_high_mv": significant(high),
                         "mean_mv": significant(mean(values)), "largest_mv": significant(worst(values))})

    # what the typical figure gives when scaled by absolute temperature
    typical = {run["current_ua"]: (run["sigma_mv"], run["temp"]) for run in runs if run["corner"] == "tt"}
    for run in runs:
        spread, temp = typical[run["current_ua"]]
        run["scaled_mv"] = significant(spread * (run["temp"] + KELVIN) / (temp + KELVIN))
    return {
        "bench": "two diode-connected npn13G2 Nx=1 units, each fed by its own ideal current source, emitter and substrate at 0 V",
        "figure": "VBE difference v(b1) - v(b2)",
        "nx": 1,
        "samples": samples,
        "seeds": [1, samples],
        "confidence": CONFIDENCE,
        "runs": runs,
    }


def part_unit_vbe(work):
    sweeps = []
    for name in STEERING_CORNERS:
        corner = spice.corner(name)
        levels = vbe_levels(corner, UNIT_SWEEP_CURRENTS, work / "unit_vbe", nx=1)
        sweeps.append({"name": name, "section": f"hbt_{corner.hbt}", "temp": corner.temp,
                       "current_ua": [significant(current * 1e6, 4) for current in UNIT_SWEEP_CURRENTS],
                       "vbe_v": [significant(vbe) for vbe, _ in levels],
                       "collector_ua": [significant(collector * 1e6) for _, collector in levels]})
    return {
        "bench": "diode-connected npn13G2 Nx=1 units, one per forced current (collector plus base current)",
        "nx": 1,
        "sweeps": sweeps,
    }


def part_steering(work):
    curves = []
    for name in STEERING_CORNERS:
        corner = spice.corner(name)
        for nx in STEERING_NX:
            found = steering_sweep(corner, nx, work / "steering")
            curves.append({"nx": nx, "corner": name, "section": f"hbt_{corner.hbt}", "temp": corner.temp, "vdd": corner.vdd,
                           "fraction": [significant(value) for value in found["fraction"]],
                           "dump": [significant(value) for value in found["dump"]],
                           "incremental": [significant(value) for value in found["incremental"]],
                           "vbe_load_v": [significant(value) for value in found["vbe"]],
                           "static_load": [significant(value) for value in found["static"]],
                           "static_dump": [significant(value) for value in found["staticdump"]],
                           "emitter_ohm": [significant(value) for value in found["emitter"]],
                           "incremental_dump": [significant(value) for value in found["incrementaldump"]],
                           "emitter_ac_ohm": [significant(value) for value in found["emitterac"]]})
    return {
        "bench": "two single-instance npn13G2 of the quad Nx, emitters joined on an ideal tail, load collector at "
                 "vdd - 0.3 V, dump collector at vdd, bases at vdd - 0.4 V +- half the steering voltage",
        "figures": "fraction and dump: DC collector current over the tail; incremental: |AC load collector current| "
                   "over the AC tail current at 100 MHz; vbe_load_v: base-emitter voltage of the load device; "
                   "static_load, static_dump: d(collector current)/d(tail) from a +-1 % DC step of the tail; "
                   "emitter_ohm: -d(emitter voltage)/d(tail) from the same step; incremental_dump and "
                   "emitter_ac_ohm: |AC dump collector current| and |AC emitter voltage| over the AC tail current",
        "tail_ma": significant(STEERING_TAIL * 1e3),
        "base_drop_v": STEERING_BASE_DROP,
        "load_drop_v": LOAD_COLLECTOR_DROP,
        "frequency_hz": STEERING_FREQUENCY,
        "steering_v": [significant(steering_voltage(point), 4) for point in range(steering_points())],
        "curves": curves,
    }


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def _figure(data, *keys):
    found = data
    for depth, key in enumerate(keys):
        if not isinstance(found, dict) or key not in found:
            raise UnitDataError(f"unit data has no {'.'.join(str(part) for part in keys[:depth + 1])}")
        found = found[key]
    return found


def _number(data, *keys, positive=False):
    value = _figure(data, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise UnitDataError(f"unit data {'.'.join(keys)} is not a number: {value!r}")
    if positive and value <= 0:
        raise UnitDataError(f"unit data {'.'.join(keys)} must be positive, got {value}")
    return float(value)


def _enough_samples(data, part):
    count = _number(data, part, "samples")
    if count < MINIMUM_SAMPLES:
        raise UnitDataError(f"unit data {part} holds {count:g} samples, fewer than {MINIMUM_SAMPLES}")


def _name(data, key):
    value = _figure(data, key)
    if not isinstance(value, str):
        raise UnitDataError(f"unit data {key} is not a name: {value!r}")
    return value


def _series(data, key):
    values = _figure(data, key)
    if not isinstance(values, list) or len(values) < 2:
        raise UnitDataError(f"unit data {key} is not a list of figures")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise UnitDataError(f"unit data {key} holds {value!r}")
    return [float(value) for value in values]


def _runs(data, part, key="runs"):
    runs = _figure(data, part, key)
    if not isinstance(runs, list) or not all(isinstance(run, dict) for run in runs):
        raise UnitDataError(f"unit data {part}.{key} is not a list of runs")
    return runs


def _rising(values, what, sign=1):
    if any(sign * (later - earlier) <= 0 for earlier, later in zip(values, values[1:])):
        raise UnitDataError(f"unit data {what} does not {'rise' if sign > 0 else 'fall'}")


def _sweeps(data, part, required):
    sweeps = _figure(data, part, "sweeps")
    if not isinstance(sweeps, list) or not all(isinstance(sweep, dict) for sweep in sweeps):
        raise UnitDataError(f"unit data {part}.sweeps is not a list of sweeps")
    found = {}
    for sweep in sweeps:
        name = _name(sweep, "name")
        currents, levels = _series(sweep, "current_ua"), _series(sweep, "vbe_v")
        if len(currents) != len(levels):
            raise UnitDataError(f"unit data {part} sweep {name} holds {len(currents)} currents and {len(levels)} levels")
        _rising(currents, f"{part} sweep {name} current")
        _rising(levels, f"{part} sweep {name} VBE")
        found[name] = list(zip(currents, levels))
    for name in required:
        if name not in found:
            raise UnitDataError(f"unit data {part} has no sweep {name}")
    return found


def load(path=DATA):
    """load(path) -> dict: the parsed unit_data.json, every figure the budgets read present; raises UnitDataError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise UnitDataError(f"{path} does not exist; run {COMMAND}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise UnitDataError(f"{path} is unreadable: {error}") from None
    if not isinstance(data, dict):
        raise UnitDataError(f"{path} holds no object")
    for reader in READERS:
        reader(data)
    return data


def vbe_sigma_mv(data):
    """vbe_sigma_mv(data) -> {current in uA: 1-sigma VBE difference of an Nx=2 unit pair in mV}, for 50, 100 and 400 uA."""
    _enough_samples(data, "pair")
    found = {}
    for run in _runs(data, "pair"):
        nx, current, spread = _number(run, "nx"), _number(run, "current_ua"), _number(run, "sigma_mv", positive=True)
        if nx == 2:
            found[current] = spread
    for current in (50.0, 100.0, 400.0):
        if current not in found:
            raise UnitDataError(f"unit data pair has no Nx=2 run at {current:g} uA")
    return found


def vbe_v(data):
    """vbe_v(data) -> {corner: {current in uA: VBE of an Nx=2 unit in V}}, for tt, fast_cold and slow_hot at 47 and 375 uA."""
    found = {}
    for corner in ("tt", "fast_cold", "slow_hot"):
        found[corner] = {float(current): _number(data, "vbe", "operating", corner, "vbe_v", current, positive=True)
                         for current in ("47", "375")}
    return found


def mirror_change_pct(data):
    """mirror_change_pct(data) -> {(l in um, corner): % change of the 1:60 ratio from 0.9 V to 2.4 V drain}."""
    found = {}
    for run in _runs(data, "mirror"):
        found[(_number(run, "length_um"), _name(run, "corner"))] = _number(run, "change_pct")
    for length in MIRROR_LENGTHS:
        for corner in ("tt", "fast_cold"):
            if (length, corner) not in found:
                raise UnitDataError(f"unit data mirror has no run at l = {length:g} um, {corner}")
    return found


def vbe_sweep(data):
    """vbe_sweep(data) -> {name: [(current in uA, VBE of an Nx=2 unit in V)]}, 20 uA to 2 mA, at least tt, fast_cold, slow_hot."""
    return _sweeps(data, "vbe", ("tt", "fast_cold", "slow_hot"))


def mirror_ratio(data):
    """mirror_ratio(data) -> {(l in um, corner): [(drain in V, output over reference current)]}, 0.6 to 2.7 V."""
    drains = _series(_figure(data, "mirror"), "drain_v")
    found = {}
    for run in _runs(data, "mirror"):
        ratios = _series(run, "ratio")
        if len(ratios) != len(drains):
            raise UnitDataError(f"unit data mirror run holds {len(ratios)} ratios against {len(drains)} drain voltages")
        found[(_number(run, "length_um"), _name(run, "corner"))] = list(zip(drains, ratios))
    return found


def rppd_a_pct_um(data):
    """rppd_a_pct_um(data) -> A in %.um of sigma(dR/R) = A / sqrt(W L) for the difference of an equal rppd pair."""
    _enough_samples(data, "rppd")
    return _number(data, "rppd", "fit", "a_pct_um", positive=True)


def unit_pair_sigma_mv(data):
    """unit_pair_sigma_mv(data) -> {corner: {current in uA: 1-sigma VBE difference of an Nx=1 unit pair in mV}},
    at tt, slow_hot and fast_cold, each at the input-pair and stage-2 unit currents."""
    _enough_samples(data, "unit_pair")
    found = {}
    for run in _runs(data, "unit_pair"):
        found.setdefault(_name(run, "corner"), {})[_number(run, "current_ua")] = _number(run, "sigma_mv", positive=True)
    for corner in UNIT_PAIR_CORNERS:
        for current in UNIT_PAIR_CURRENTS:
            if significant(current * 1e6) not in found.get(corner, {}):
                raise UnitDataError(f"unit data unit_pair has no run at {corner}, {current * 1e6:.6g} uA")
    return found


def unit_vbe_sweep(data):
    """unit_vbe_sweep(data) -> {corner: [(current in uA, VBE of an Nx=1 unit in V)]}, at tt, slow_hot, fast_cold and the crossings."""
    return _sweeps(data, "unit_vbe", STEERING_CORNERS)


def steering_tail_ma(data):
    """steering_tail_ma(data) -> the tail current of the steering bench in mA."""
    return _number(data, "steering", "tail_ma", positive=True)


# figures of a steering curve and the ceiling of each
CURVE_CEILINGS = {"fraction": 1.05, "dump": 1.05, "incremental": 1.05, "incremental_dump": 1.05, "static_load": 1.05,
                  "static_dump": 1.05, "vbe_load_v": 1.5, "emitter_ohm": 1e4, "emitter_ac_ohm": 1e4}


def steering_curves(data):
    """steering_curves(data) -> {(quad Nx, corner): {"steering_v" or a figure of CURVE_CEILINGS: [value per point]}},
    for quad Nx 1, 2, 4 and 8 at tt, slow_hot, fast_cold and the crossings."""
    voltages = _series(_figure(data, "steering"), "steering_v")
    _rising(voltages, "steering.steering_v")
    found = {}
    for curve in _runs(data, "steering", "curves"):
        nx, corner = _number(curve, "nx", positive=True), _name(curve, "corner")
        if nx != int(nx):
            raise UnitDataError(f"unit data steering curve at {corner} has Nx = {nx}")
        entry = {"steering_v": voltages}
        for figure, ceiling in CURVE_CEILINGS.items():
            values = _series(curve, figure)
            if len(values) != len(voltages):
                raise UnitDataError(f"unit data steering Nx={nx:g} {corner} holds {len(values)} {figure} values "
                                    f"against {len(voltages)} steering voltages")
            if not all(0 < value <= ceiling for value in values):
                raise UnitDataError(f"unit data steering Nx={nx:g} {corner} {figure} leaves 0 to {ceiling:g}")
            entry[figure] = values
        _rising(entry["fraction"], f"steering Nx={nx:g} {corner} fraction")
        _rising(entry["dump"], f"steering Nx={nx:g} {corner} dump fraction", sign=-1)
        found[(int(nx), corner)] = entry
    for nx in STEERING_NX:
        for corner in STEERING_CORNERS:
            if (nx, corner) not in found:
                raise UnitDataError(f"unit data steering has no curve for Nx={nx} at {corner}")
    return found


READERS = (vbe_sigma_mv, vbe_v, vbe_sweep, mirror_change_pct, mirror_ratio, rppd_a_pct_um,
           unit_pair_sigma_mv, unit_vbe_sweep, steering_tail_ma, steering_curves)


def budget_figures(path=DATA):
    """budget_figures(path) -> {reader name: what the reader gives} for every reader above, from one load."""
    data = load(path)
    return {reader.__name__: reader(data) for reader in READERS}


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def report(part, figures):
    if part == "pair":
        print(f"pair: {figures['samples']} samples, seeds {figures['seeds'][0]}..{figures['seeds'][1]}")
        print(f"  {'Nx':>3} {'uA':>6} {'sigma mV':>9} {'95 % interval':>17} {'mean mV':>8}")
        for run in figures["runs"]:
            print(f"  {run['nx']:>3} {run['current_ua']:>6g} {run['sigma_mv']:>9.3f} "
                  f"{run['sigma_low_mv']:>8.3f}..{run['sigma_high_mv']:<7.3f} {run['mean_mv']:>8.3f}")
    elif part == "vbe":
        print("vbe: VBE at 47 and 375 uA per unit")
        for name, entry in figures["operating"].items():
            print(f"  {name:<10} {entry['section']:<8} {entry['temp']:>5g} C  "
                  + "  ".join(f"{current} uA {vbe:.4f} V" for current, vbe in entry["vbe_v"].items()))
    elif part == "mirror":
        print(f"mirror: 1:{figures['m']}, w = {figures['width_um']:g} um, {figures['reference_ua']:g} uA reference")
        for run in figures["runs"]:
            print(f"  l = {run['length_um']:<4g} {run['corner']:<10} ratio {run['ratio_low']:.2f} -> {run['ratio_high']:.2f}"
                  f"  {run['change_pct']:+.1f} %")
        for run in figures["widths"]:
            print(f"  w = {run['width_um']:<4g} l = {run['length_um']:<4g} {run['corner']:<10} "
                  f"ratio {run['ratio_low']:.2f} -> {run['ratio_high']:.2f}  {run['change_pct']:+.1f} %")
        pair = figures["gate_pair"]
        print(f"  VGS pair, l = {pair['length_um']:g} um: sigma {pair['sigma_mv']:.3f} mV over {pair['samples']} samples")
    elif part == "rppd":
        print(f"rppd: {figures['samples']} samples, {figures['squares']:g} square")
        for pair in figures["pairs"]:
            print(f"  w = {pair['width_um']:<4g} {pair['nominal_ohm']:>7.1f} ohm  sigma {pair['sigma_pct']:.3f} %"
                  f"  residual {pair['fit_residual_pct']:+.1f} %  mean shift {pair['mean_shift_pct']:+.2f} %")
        print(f"  A = {figures['fit']['a_pct_um']:g} %.um")
    elif part == "unit_pair":
        print(f"unit_pair: Nx = 1, {figures['samples']} samples, seeds {figures['seeds'][0]}..{figures['seeds'][1]}")
        print(f"  {'corner':<10} {'uA':>8} {'sigma mV':>9} {'95 % interval':>17} {'scaled mV':>10} {'mean mV':>8}")
        for run in figures["runs"]:
            print(f"  {run['corner']:<10} {run['current_ua']:>8g} {run['sigma_mv']:>9.3f} "
                  f"{run['sigma_low_mv']:>8.3f}..{run['sigma_high_mv']:<7.3f} {run['scaled_mv']:>10.3f} {run['mean_mv']:>8.3f}")
    elif part == "unit_vbe":
        print("unit_vbe: VBE of an Nx = 1 unit at 5 uA and 2 mA")
        for sweep in figures["sweeps"]:
            print(f"  {sweep['name']:<13} {sweep['section']:<8} {sweep['temp']:>5g} C  "
                  f"{sweep['vbe_v'][0]:.4f} V  {sweep['vbe_v'][-1]:.4f} V")
    elif part == "steering":
        voltages = figures["steering_v"]
        shown = [-0.1, 0.0, 0.19]
        print(f"steering: incremental load fraction at {', '.join(f'{value * 1e3:+g}' for value in shown)} mV")
        for curve in figures["curves"]:
            values = [curve["incremental"][voltages.index(value)] for value in shown]
            print(f"  Nx = {curve['nx']}  {curve['corner']:<13} " + "  ".join(f"{value:.4f}" for value in values))


def dump(data):
    """JSON text with every list of numbers kept on one line."""
    text = json.dumps(data, indent=1, ensure_ascii=False)
    return re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]", lambda match: "[" + " ".join(match[1].split()) + "]",
                  text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--part", action="append", choices=PARTS, help="run this part only (repeatable)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo samples of the pair, mirror, rppd and unit_pair parts")
    parser.add_argument("--output", type=Path, default=DATA)
    parser.add_argument("--work", type=Path, default=WORK)
    options = parser.parse_args(argv)
    if options.samples < MINIMUM_SAMPLES:
        parser.error(f"--samples must be at least {MINIMUM_SAMPLES}")

    # a partial run keeps the other parts of an existing file
    data = {}
    if options.part and options.output.exists():
        try:
            data = json.loads(options.output.read_text())
        except json.JSONDecodeError as error:
            print(f"{options.output} is unreadable ({error}); run every part", file=sys.stderr)
            return 1

    runners = {"pair": lambda: part_pair(options.samples, options.work), "vbe": lambda: part_vbe(options.work),
               "mirror": lambda: part_mirror(options.samples, options.work), "rppd": lambda: part_rppd(options.samples, options.work),
               "unit_pair": lambda: part_unit_pair(options.samples, options.work), "unit_vbe": lambda: part_unit_vbe(options.work),
               "steering": lambda: part_steering(options.work)}
    for part in options.part or PARTS:
        start = time.monotonic()
        try:
            data[part] = runners[part]()
        except (spice.SimulationError, ValueError) as error:
            print(f"{part}: {error}", file=sys.stderr)
            return 1
        report(part, data[part])
        print(f"  ({time.monotonic() - start:.1f} s)")

    data["generator"] = {"command": COMMAND, "note": "Generated file. Change characterise.py and rerun the command instead of editing it."}
    ordered = {key: data[key] for key in ("generator", *PARTS) if key in data}
    options.output.write_text(dump(ordered))
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
