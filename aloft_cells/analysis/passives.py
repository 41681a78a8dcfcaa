# ------------------------------------------------------------------
# passives.py   load-pair and capacitor-array mismatch, hand and MC
# ------------------------------------------------------------------

import argparse
import math
import re
import sys

from . import spice
from .characterise import monte_carlo, sigma

AGREEMENT = 0.30        # a factor of 2 is +100 % or -50 %, so +-30 % catches it


class KitMismatchError(RuntimeError):
    pass


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends", text)
    if not match:
        raise KitMismatchError(f"{path.name} has no subcircuit {name}")
    return match[1]


def _value(text, pattern, what):
    match = re.search(pattern, text)
    if not match:
        raise KitMismatchError(f"the kit gives no {what}")
    return float(match[1])


def rppd_parameters():
    """(smm_rsh in %, smm_w in um, smm_l in um) of the kit's rppd mismatch model."""
    body = _section(spice.models() / "models" / "resistors_mod_mismatch.lib", "rppd")
    return tuple(_value(body, rf"(?m)^\+\s*{name}\s*=\s*([-+0-9.eE]+)", name) for name in ("smm_rsh", "smm_w", "smm_l"))


def cmim_parameter():
    """Relative 1-sigma spread of a 1 um2 cap_cmim, from the kit's agauss; it falls as 1 / sqrt(W L)."""
    body = _section(spice.models() / "models" / "capacitors_mod_mismatch.lib", "cap_cmim")
    return _value(body, r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", "cap_carea_mm")


# ------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------

def resistor_sigma_pct(width, length, parameters=None):
    """1-sigma dR/R of one rppd in %: sheet over sqrt(W L), width over sqrt(L), length over sqrt(W)."""
    rsh, dw, dl = parameters or rppd_parameters()
    return math.sqrt((rsh / math.sqrt(width * length)) ** 2 + (100 * dw / (width * math.sqrt(length))) ** 2
                     + (100 * dl / (length * math.sqrt(width))) ** 2)


def load_pair_sigma_pct(width, length, segments, parameters=None):
    """1-sigma difference of two legs of parallel segments, in % of one leg."""
    return math.sqrt(2) * resistor_sigma_pct(width, length, parameters) / math.sqrt(segments)


def cap_ratio_sigma_pct(units, size, spread=None):
    """1-sigma departure of the ratio of two groups of square units of the given side in um, in %."""
    each = 100 * (spread if spread is not None else cmim_parameter()) / size
    return math.sqrt(2) * each / math.sqrt(units)


def agree(hand, simulated, what, tolerance=AGREEMENT):
    if not (hand > 0 and simulated > 0 and math.isfinite(hand) and math.isfinite(simulated)):
        raise ValueError(f"{what}: cannot compare {hand!r} with {simulated!r}")
    ratio = simulated / hand
    if abs(ratio - 1) > tolerance:
        raise ValueError(f"{what}: Monte Carlo {simulated:.4g} against hand {hand:.4g}, ratio {ratio:.3f} outside 1 +- {tolerance:g}")
    return ratio


# ------------------------------------------------------------------
# Monte Carlo of the schematics, one instance per segment or unit
# ------------------------------------------------------------------

def load_pair_deck(width, length, segments, samples):
    lines = ["* rppd load pair, one instance per segment",
             spice.header(spice.corner("tt"), mismatch=True, devices=("res",)).rstrip(),
             "ia 0 a 1m", "ib 0 b 1m"]
    for leg in ("a", "b"):
        lines += [f"xr{leg}{k} {leg} 0 0 rppd w={width:g}u l={length:g}u b=0" for k in range(segments)]
    return "\n".join(lines) + "\n" + monte_carlo(samples, [("mismatch", "200 * (v(a) - v(b)) / (v(a) + v(b))")])


def cap_array_deck(units, size, samples):
    lines = ["* cap_cmim groups, one instance per unit",
             spice.header(spice.corner("tt"), mismatch=True, devices=("cap",)).rstrip(),
             "va a 0 dc 0 ac 1", "vb b 0 dc 0 ac 1"]
    for group in ("a", "b"):
        lines += [f"xc{group}{k} {group} 0 cap_cmim w={size:g}u l={size:g}u" for k in range(units)]
    body = monte_carlo(samples, [("ratio", "100 * (imag(i(va)) / imag(i(vb)) - 1)")]).replace("  op\n", "  ac lin 1 1meg 1meg\n")
    return "\n".join(lines) + "\n" + body


def simulate(deck, folder, name, samples):
    keys = [f"{name}{sample}" for sample in range(samples)]
    found = spice.measure(deck, folder, keys, name=name)
    return sigma([found[key] for key in keys])


def load_pair_against_hand(folder, width=2.4, length=7.115, segments=4, samples=200):
    return load_pair_sigma_pct(width, length, segments), simulate(load_pair_deck(width, length, segments, samples), folder, "mismatch", samples)


def cap_array_against_hand(folder, units=8, size=9.0, samples=200):
    return cap_ratio_sigma_pct(units, size), simulate(cap_array_deck(units, size, samples), folder, "ratio", samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch of the passive primitives, by hand and by Monte Carlo.")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--work", default=str(spice.ROOT / "build" / "passives"))
    args = parser.parse_args(argv)
    hand, simulated = load_pair_against_hand(f"{args.work}/load", samples=args.samples)
    print(f"rppd_load_pair, 1 sigma of the leg difference: hand {hand:.3f} %, Monte Carlo {simulated:.3f} % "
          f"({args.samples} samples), ratio {agree(hand, simulated, 'load pair'):.3f}")
    hand, simulated = cap_array_against_hand(f"{args.work}/cap", samples=args.samples)
    print(f"cmim_array, 1 sigma of the group ratio: hand {hand:.3f} %, Monte Carlo {simulated:.3f} % "
          f"({args.samples} samples), ratio {agree(hand, simulated, 'capacitor array'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
