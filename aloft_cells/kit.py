# ------------------------------------------------------------------
# kit.py        kit paths, layers and rules used by the generators
# ------------------------------------------------------------------

import os
import subprocess
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
DBU = 0.001


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(*parts):
    path = pdk_root().joinpath(KIT, *parts)
    if not path.exists():
        raise KitError(f"the kit has no {path}")
    return path


def klayout_path():
    return kit_path("libs.tech", "klayout")


def klayout_zz(arguments, klayout="klayout", **options):
    """Run 'klayout -zz' with the kit's PCell library and a temporary folder of its own; returns the finished process.

    The library writes each PCell module it preprocesses to the temporary
    folder under a fixed name and removes it once loaded, so two runs that
    share one folder can remove the file under each other.
    """
    environment = dict(options.pop("env", None) or os.environ)
    environment.setdefault("KLAYOUT_PATH", str(klayout_path()))
    with tempfile.TemporaryDirectory(prefix="klayout-") as folder:
        environment["TMPDIR"] = folder
        return subprocess.run([klayout, "-zz", *map(str, arguments)], env=environment, **options)


def check_kit(name):
    if name != KIT:
        raise ValueError(f"kit: '{name}' is not served; only {KIT} is")
    return name


# ------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
TRANS     = (26, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
NBULAY    = (32, 0)
EMWIND    = (33, 0)
THICK_OXIDE = (44, 0)
SUBSTRATE = (40, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
RES_BODY  = (128, 0)
MIM       = (36, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
VMIM      = (129, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)

PIN = 2
TEXT = 25

METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1, 7: TOPMETAL2}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}

# Project marker around each matched device group, on a number the kit
# leaves free.  The ring and dummy rule reads it; no mask is made from it.
MATCHED_GROUP = (230, 0)

# ------------------------------------------------------------------
# Design rules in um (kit DRC deck names)
# ------------------------------------------------------------------

RULES = {
    "Cnt.a":  0.16,
    "Cnt.b":  0.18,
    "Cnt.c":  0.07,
    "M1.a":   0.16,
    "M1.b":   0.18,
    "M1.e":   0.22,
    "Mx.a":   0.20,
    "Mx.b":   0.21,
    "Mx.e":   0.24,
    "Vx.a":   0.19,
    "Vx.b":   0.22,
    "Vx.b1":  0.29,
    "V1.c":   0.01,
    "V1.c1":  0.05,
    "Vx.c1":  0.05,
    "NW.f":   0.24,
    "NBL.a":  1.00,
    "NBL.f":  0.50,
}

# npn13G2 model limits that the layout carries
NPN_NX_MIN = 1
NPN_NX_MAX = 10
NPN_LE = "0.9u"
