# ------------------------------------------------------------------
# ft_study.py   fT of npn13G2 units, hand values against the sweep
# ------------------------------------------------------------------

import csv
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter

from . import ft

ROOT    = ft.ROOT
FOLDER  = ROOT / "build" / "ft"
TABLE   = ROOT / "doc" / "ft_study.csv"
FIGURE  = ROOT / "doc" / "ft_study.png"
COMMAND = "make ft-study (python -m aloft_cells.analysis.ft_study)"

# (Nx, VCE, temperature)
CONDITIONS = [(1, 1.2, 27), (1, 0.8, 27), (1, 1.2, 125), (1, 0.8, 125), (2, 1.2, 27), (4, 1.2, 27)]

# table currents: the lowest, then fractions of the peak-fT current
LOWEST    = 0.1e-3
FRACTIONS = (0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.2, 1.5)

# hand values, and the two simulated figures they are held against
HAND      = {"series": lambda point: point.ft_series, "intrinsic": lambda point: point.ft_intrinsic}
SIMULATED = {"extrapolated": ft.adopted, "crossing": ft.crossing}

# NPN13G2_FT of the kit's process specification: four 0.07 x 0.9 um emitters at VCE 1.2 V,
# extrapolated from |h21| at 40 GHz, maximum over VBE. The specification states no temperature.
KIT           = (4, 1.2, 27)
KIT_FREQUENCY = 40e9
KIT_FT        = {"minimum": 300e9, "target": 350e9}

# paper check of gm, and model card values removed at the first peak
PAPER    = (1, 20e-6, 1.2, 27)
EMITTER  = {"re": 0.01}
OUTER    = {"rcx": 0.01}
INNER    = {"rci": 0.01}
BASE     = {"rbx": 0.01, "rbi": 0.01, "rbp": 0.01}
OVERLAP  = {"cbeo": 0, "cbco": 0}
ATTRIBUTION = {"RE":                         EMITTER,
               "RCX":                        OUTER,
               "RCI":                        INNER,
               "CJCP":                       {"cjcp": 0},
               "CBEO, CBCO":                 OVERLAP,
               "RE, RCX, RCI":               EMITTER | OUTER | INNER,
               "RE, RCX, RCI and base":      EMITTER | OUTER | INNER | BASE,
               "all of these and CBEO, CBCO": ft.STRIPPED}

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


@dataclasses.dataclass
class Condition:
    nx: int
    vce: float
    temp: float
    peak: ft.Point
    crossing_peak: ft.Point
    table: list
    curve: list
    stripped: ft.Point
    results: dict = dataclasses.field(default_factory=dict)

    @property
    def label(self):
        return f"Nx={self.nx}, VCE {self.vce:g} V, {self.temp:g} °C"


def judged(points, value, simulated=ft.adopted, tolerance=ft.TOLERANCE):
    """(least ratio, greatest ratio, worst ratio, its current, passed)."""
    ratios = [value(point) / simulated(point) for point in points]
    try:
        ratio, current = ft.compare_points(points, tolerance, value, simulated)
        passed = True
    except ft.Disagreement as failure:
        ratio, current, passed = failure.ratio, failure.current, False
    return min(ratios), max(ratios), ratio, current, passed


def extrapolated(point):
    """The adopted fT, or None where the slope check fails the point."""
    try:
        return point.ft_extrapolated
    except ft.OffSlope:
        return None


def run_condition(nx, vce, temp):
    folder = FOLDER / f"nx{nx}_vce{vce:g}_t{temp:g}"
    best, searched = ft.peak(nx, vce, temp, folder)
    crossing_peak, crossed = ft.peak(nx, vce, temp, folder, value=ft.crossing)
    currents = [LOWEST] + [fraction * best.ic for fraction in FRACTIONS
                           if fraction != 1 and fraction * best.ic > 1.25 * LOWEST]
    table = sorted(ft.sweep(nx, vce, temp, currents, folder) + [best], key=lambda point: point.ic)
    curve = sorted(searched + crossed + table, key=lambda point: point.ic)
    condition = Condition(nx, vce, temp, best, crossing_peak, table, curve, ft.altered(nx, best.ic, vce, temp, folder))
    band = ft.in_band(table, best.ic)
    for name, value in HAND.items():
        for source, simulated in SIMULATED.items():
            condition.results[name, source] = judged(band, value, simulated)
    condition.results["capacitance"] = judged([condition.stripped], HAND["intrinsic"], ft.adopted,
                                              ft.CAPACITANCE_TOLERANCE)
    return condition


def run_kit():
    """Peak of |h21|·f at the kit's extrapolation frequency, Nx and VCE."""
    nx, vce, temp = KIT
    best, _ = ft.peak(nx, vce, temp, FOLDER / "kit", frequency=KIT_FREQUENCY)
    return best


# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

def cell(value, scale=1e-9, digits=1):
    return "off slope" if value is None else f"{value * scale:.{digits}f}"


def ratio_cell(value, simulated):
    return "off slope" if value is None or simulated is None else f"{value / simulated:.3f}"


def write_table(conditions):
    with TABLE.open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow([f"generated by {COMMAND}"])
        writer.writerow(["Nx", "VCE (V)", "T (C)", "Ic (mA)", "Ic/Ipeak", "rise (K)", "gm (mS)", "Cpi (fF)", "Cmu (fF)",
                         "fT intrinsic (GHz)", "fT series (GHz)", f"slope at {ft.FREQUENCY / 1e9:g} GHz (dB/dec)",
                         "fT extrapolated (GHz)", "fT crossing (GHz)", "intrinsic/extrapolated",
                         "series/extrapolated", "intrinsic/crossing", "series/crossing"])
        for condition in conditions:
            for point in condition.table:
                adopted = extrapolated(point)
                writer.writerow([condition.nx, f"{condition.vce:g}", f"{condition.temp:g}", f"{point.ic * 1e3:.3f}",
                                 f"{point.ic / condition.peak.ic:.2f}", f"{point.rise:.1f}", f"{point.gm * 1e3:.2f}",
                                 f"{point.cpi * 1e15:.2f}", f"{point.cmu * 1e15:.3f}",
                                 cell(point.ft_intrinsic), cell(point.ft_series), f"{point.slope:.2f}",
                                 cell(adopted), cell(point.ft_crossing),
                                 ratio_cell(point.ft_intrinsic, adopted), ratio_cell(point.ft_series, adopted),
                                 ratio_cell(point.ft_intrinsic, point.ft_crossing),
                                 ratio_cell(point.ft_series, point.ft_crossing)])


def write_figure(conditions):
    figure, axes = plt.subplots(2, 3, figsize=(10.5, 6.2), sharey=True)
    for axis, condition in zip(axes.flat, conditions):
        currents = [point.ic * 1e3 for point in condition.curve]
        on_slope = [point for point in condition.curve if point.on_slope]
        axis.axvspan(ft.BAND[0] * condition.peak.ic * 1e3, ft.BAND[1] * condition.peak.ic * 1e3, color="0.92")
        axis.plot([point.ic * 1e3 for point in on_slope], [point.ft_extrapolated / 1e9 for point in on_slope], "k-",
                  label=f"simulated, |h21|·f at {ft.FREQUENCY / 1e9:g} GHz")
        axis.plot([point.ic * 1e3 for point in condition.table if point.on_slope],
                  [point.ft_extrapolated / 1e9 for point in condition.table if point.on_slope], "k.")
        axis.plot(currents, [point.ft_crossing / 1e9 for point in condition.curve], ":", color="0.45",
                  label="simulated, |h21| = 1")
        axis.plot(currents, [point.ft_intrinsic / 1e9 for point in condition.curve], "C0--", label="hand, intrinsic (2.9)")
        axis.plot(currents, [point.ft_series / 1e9 for point in condition.curve], "C3-.", label="hand, series term (2.12)")
        axis.plot([condition.peak.ic * 1e3], [condition.peak.ft_extrapolated / 1e9], "ko", markerfacecolor="none")
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_title(condition.label, fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=8)
    for axis in axes[-1]:
        axis.set_xlabel("collector current (mA)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("fT (GHz)", fontsize=8)
    axes.flat[0].legend(fontsize=7, loc="lower right")
    figure.text(0.01, 0.005, f"npn13G2, hbt_typ. Shaded: {ft.BAND[0]:g} to {ft.BAND[1]:g} of the peak-fT current. "
                f"Points that fail the slope check are not drawn. Generated by {COMMAND}.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(FIGURE, dpi=80, pil_kwargs={"optimize": True})
    plt.close(figure)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def spread(result, binding=False):
    least, greatest, ratio, current, passed = result
    text = f"{least:.3f} to {greatest:.3f}"
    if binding:
        return f"{text}, {'pass' if passed else f'FAIL ({ratio:.3f} at {current * 1e3:.2f} mA)'}"
    return text


def verdict(result):
    *_, ratio, current, passed = result
    return f"{ratio:.3f}, {'pass' if passed else 'FAIL'}"


def report(conditions, kit, paper, attribution, overlap):
    print(f"\nPeak fT by both extractions, searched apart (|h21|·f at {ft.FREQUENCY / 1e9:g} GHz is adopted)\n")
    print(rst_table(["Condition", "Ipeak (mA)", "fT extrapolated (GHz)", "Slope (dB/decade)", "Ipeak, crossing (mA)",
                     "fT crossing (GHz)"],
                    [[condition.label, f"{condition.peak.ic * 1e3:.2f}", f"{condition.peak.ft_extrapolated / 1e9:.0f}",
                      f"{condition.peak.slope:.2f}", f"{condition.crossing_peak.ic * 1e3:.2f}",
                      f"{condition.crossing_peak.ft_crossing / 1e9:.0f}"] for condition in conditions]))

    print(f"\nHand over simulated fT from {ft.BAND[0]:g} to {ft.BAND[1]:g} of the peak current "
          f"(least to greatest ratio; series over extrapolated held to ±{ft.TOLERANCE:.0%})\n")
    print(rst_table(["Condition", "Series/extrapolated", "Intrinsic/extrapolated", "Series/crossing",
                     "Intrinsic/crossing"],
                    [[condition.label, spread(condition.results["series", "extrapolated"], binding=True),
                      spread(condition.results["intrinsic", "extrapolated"]),
                      spread(condition.results["series", "crossing"]),
                      spread(condition.results["intrinsic", "crossing"])] for condition in conditions]))

    nx, vce, temp = KIT
    same = next(condition for condition in conditions if (condition.nx, condition.vce, condition.temp) == KIT)
    print(f"\nPeak fT against the kit's NPN13G2_FT (Nx={nx}, VCE {vce:g} V)\n")
    print(rst_table(["Source", "Extraction", "Ic (mA)", "fT (GHz)"], [
        ["process specification, minimum", f"|h21| at {KIT_FREQUENCY / 1e9:g} GHz, -20 dB/decade", "at peak over VBE",
         f"{KIT_FT['minimum'] / 1e9:.0f}"],
        ["process specification, target", f"|h21| at {KIT_FREQUENCY / 1e9:g} GHz, -20 dB/decade", "at peak over VBE",
         f"{KIT_FT['target'] / 1e9:.0f}"],
        [f"hbt_typ, {temp:g} °C", f"|h21|·f at {KIT_FREQUENCY / 1e9:g} GHz, slope {kit.slope:.2f}",
         f"{kit.ic * 1e3:.2f}", f"{kit.ft_extrapolated / 1e9:.0f}"],
        [f"hbt_typ, {temp:g} °C", f"|h21|·f at {ft.FREQUENCY / 1e9:g} GHz, slope {same.peak.slope:.2f}",
         f"{same.peak.ic * 1e3:.2f}", f"{same.peak.ft_extrapolated / 1e9:.0f}"],
        [f"hbt_typ, {temp:g} °C", "|h21| = 1", f"{same.crossing_peak.ic * 1e3:.2f}",
         f"{same.crossing_peak.ft_crossing / 1e9:.0f}"]]))

    print("\nCapacitance check at the peak current, series resistances and overlap capacitances removed\n")
    print(rst_table(["Condition", "Ic (mA)", "Cpi (fF)", "Cmu (fF)", "fT intrinsic (GHz)", "fT extrapolated (GHz)",
                     "fT crossing (GHz)", "Intrinsic/extrapolated", "Intrinsic/crossing", "Without cbep/extrapolated"],
                    [[condition.label, f"{point.ic * 1e3:.2f}", f"{point.cpi * 1e15:.2f}", f"{point.cmu * 1e15:.2f}",
                      f"{point.ft_intrinsic / 1e9:.0f}", cell(extrapolated(point), digits=0),
                      f"{point.ft_crossing / 1e9:.0f}",
                      verdict(condition.results["capacitance"]),
                      f"{point.ft_intrinsic / point.ft_crossing:.3f}",
                      ratio_cell(point.gm / (2 * math.pi * (point.cpi + point.cmu - point.cbep)), extrapolated(point))]
                     for condition in conditions for point in [condition.stripped]]))

    first = conditions[0].peak
    thermal = BOLTZMANN * (first.temp + ft.KELVIN + first.rise) / CHARGE
    print(f"\nParts at the peak of {conditions[0].label}, {first.ic * 1e3:.3f} mA\n")
    print(rst_table(["Quantity", "Value"], [
        ["gm", f"{first.gm * 1e3:.2f} mS"], ["Ic/VT at the device temperature", f"{first.ic / thermal * 1e3:.2f} mS"],
        ["Cpi = cbe + cbex", f"{first.cpi * 1e15:.2f} fF"],
        ["Cmu = cbc + cbcx + cbep", f"{first.cmu * 1e15:.3f} fF"], ["of which cbep", f"{first.cbep * 1e15:.3f} fF"],
        ["cbcp (not in Cmu)", f"{first.cbcp * 1e15:.2f} fF"],
        ["c.xq.csub (not in Cmu)", f"{first.csub * 1e15:.1f} fF"], ["rE", f"{first.re:.2f} ohm"],
        ["rC = RCX + RCI", f"{first.rc:.2f} ohm"], ["self-heating rise", f"{first.rise:.1f} K"],
        ["(Cpi + Cmu)/gm", f"{(first.cpi + first.cmu) / first.gm * 1e12:.4f} ps"],
        ["(rE + rC) Cmu", f"{(first.re + first.rc) * first.cmu * 1e12:.4f} ps"],
        ["fT intrinsic", f"{first.ft_intrinsic / 1e9:.0f} GHz"], ["fT with series term", f"{first.ft_series / 1e9:.0f} GHz"],
        [f"fT extrapolated from {first.fx / 1e9:g} GHz", f"{first.ft_extrapolated / 1e9:.0f} GHz"],
        [f"slope at {first.fx / 1e9:g} GHz", f"{first.slope:.2f} dB/decade"],
        ["fT at |h21| = 1", f"{first.ft_crossing / 1e9:.0f} GHz"]]))

    print("\nModel card values removed, same condition and current\n")
    print(rst_table(["Removed", "fT series (GHz)", "fT extrapolated (GHz)", "fT crossing (GHz)", "Series/extrapolated",
                     "Series/crossing"],
                    [[name, f"{point.ft_series / 1e9:.0f}", cell(extrapolated(point), digits=0),
                      f"{point.ft_crossing / 1e9:.0f}", ratio_cell(point.ft_series, extrapolated(point)),
                      f"{point.ft_series / point.ft_crossing:.3f}"]
                     for name, point in ({"none": first} | attribution).items()]))

    print(f"\nOverlap capacitances CBEO and CBCO removed, {conditions[0].label}\n")
    print(rst_table(["Ic (mA)", "fT series (GHz)", "fT extrapolated (GHz)", "without overlaps (GHz)",
                     "Series/extrapolated", "without overlaps"],
                    [[f"{point.ic * 1e3:.3f}", f"{point.ft_series / 1e9:.1f}", cell(extrapolated(point)),
                      cell(extrapolated(bare)), ratio_cell(point.ft_series, extrapolated(point)),
                      ratio_cell(bare.ft_series, extrapolated(bare))] for point, bare in overlap]))

    thermal = BOLTZMANN * (paper.temp + ft.KELVIN + paper.rise) / CHARGE
    print(f"\nPaper check of gm at Nx={paper.nx}, {paper.ic * 1e6:.1f} uA, VCE {paper.vce:g} V, {paper.temp:g} C\n")
    print(rst_table(["Quantity", "Value"], [
        ["VT at the device temperature", f"{thermal * 1e3:.3f} mV"],
        ["Ic/VT", f"{paper.ic / thermal * 1e3:.4f} mS"], ["Ic/(nf VT)", f"{paper.ic / (paper.nf * thermal) * 1e3:.4f} mS"],
        ["gm simulated", f"{paper.gm * 1e3:.4f} mS"],
        ["gm against Ic/VT", f"{paper.gm / (paper.ic / thermal) - 1:+.1%}"],
        ["gm against Ic/(nf VT)", f"{paper.gm / (paper.ic / (paper.nf * thermal)) - 1:+.1%}"]]))


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        conditions = list(pool.map(lambda condition: run_condition(*condition), CONDITIONS))
    kit = run_kit()
    first = conditions[0]
    paper = ft.simulate(PAPER[0], PAPER[1], PAPER[2], PAPER[3], FOLDER / "paper")
    attribution = {name: ft.altered(first.nx, first.peak.ic, first.vce, first.temp, FOLDER / "attribution", changes,
                                    f"_step{step}")
                   for step, (name, changes) in enumerate(ATTRIBUTION.items())}
    lowest = next(point for point in first.table if point.ic < 1.01 * LOWEST)
    overlap = [(lowest, ft.altered(first.nx, lowest.ic, first.vce, first.temp, FOLDER / "overlap", OVERLAP)),
               (first.peak, attribution["CBEO, CBCO"])]
    write_table(conditions)
    write_figure(conditions)
    report(conditions, kit, paper, attribution, overlap)
    failed = [f"{condition.label} ({name})" for condition in conditions
              for name, result in (("series term", condition.results["series", "extrapolated"]),
                                   ("capacitance check", condition.results["capacitance"]))
              if not result[-1]]
    if failed:
        print(f"\nfailed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
