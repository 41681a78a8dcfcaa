# ------------------------------------------------------------------
# spice.py      ngspice runs with the kit's models, figures read back
# ------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "driver.limits.toml"
TIMEOUT = 600


class SimulationError(RuntimeError):
    """ngspice failed, or printed nothing that can be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


def corners():
    """The specification's corners, read from the locked limits."""
    found = {}
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        typical = "typ" if entry["process"] == "tt" else None
        found[entry["name"]] = Corner(entry["name"], entry["process"], entry.get("hbt", typical), entry.get("res", typical),
                                      entry.get("cap", typical), float(entry["vdd"]), float(entry["temp"]))
    return found


# Crossings run outside CI before the corners count as closed
CROSSINGS = {
    "slow_cold":      Corner("slow_cold",      "ss", "wcs", "wcs", "wcs", 2.97, -40),
    "fast_hot_low":   Corner("fast_hot_low",   "ff", "bcs", "bcs", "bcs", 2.97, 125),
    "passive_slow":   Corner("passive_slow",   "ff", "bcs", "wcs", "wcs", 3.30, 27),
    "passive_fast":   Corner("passive_fast",   "ss", "wcs", "bcs", "bcs", 3.30, 27),
}


def corner(name):
    every = corners() | CROSSINGS
    if name not in every:
        raise KeyError(f"no corner {name}; known: {', '.join(every)}")
    return every[name]


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not (path / "models" / "cornerHBT.lib").is_file():
        raise SimulationError(f"the kit has no ngspice models under {path}")
    return path


def header(chosen: Corner, mismatch=False, devices=("hbt", "mos", "res", "cap")):
    """Model cards and temperature of one corner; '_mismatch' sections when asked."""
    path = models()
    suffix = "_mismatch" if mismatch else ""
    sections = {"hbt": ("cornerHBT.lib", f"hbt_{chosen.hbt}"), "mos": ("cornerMOShv.lib", f"mos_{chosen.mos}"),
                "res": ("cornerRES.lib", f"res_{chosen.res}"), "cap": ("cornerCAP.lib", f"cap_{chosen.cap}")}
    lines = [".control"] + [f"pre_osdi {path / 'osdi' / name}" for name in ("psp103.osdi", "r3_cmc.osdi")] + [".endc"]
    lines += [f'.lib "{path / "models" / sections[kind][0]}" {sections[kind][1]}{suffix}' for kind in devices]
    lines += [f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text):
    """{name: value} from lines 'name = value' that ngspice printed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match[2]):
            raise SimulationError(f"unreadable value in '{line.strip()}'")
        value = float(match[2])
        if not math.isfinite(value):
            raise SimulationError(f"non-finite value in '{line.strip()}'")
        found[match[1].lower()] = value
    return found


def run(deck, folder, name="deck", timeout=TIMEOUT, strict=True):
    """Run one deck in its own folder on one thread; returns ngspice's output.

    With strict=False an error inside the run is left to the caller, which
    must then find every figure it needs in the output.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {timeout} s") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if strict and (done.returncode != 0 or trouble(output)):
        raise SimulationError(f"{path}: {trouble(output) or f'exit {done.returncode}'}")
    return output


def trouble(output):
    """The first line of ngspice output that reports an error, or None."""
    # Warnings that ngspice recovers from (a singular matrix during gmin
    # stepping) are kept; an error, an aborted analysis or a missing file is not.
    found = re.search(r"(?im)^(?!\s*warning).*\b(error|fatal|no such|not found|timestep too small|aborted|cannot|can't)\b.*$", output)
    return found[0].strip() if found else None


def sim_fault(text, code):
    """Why a signoff sim run failed, from its output and exit code, or None when every run gave its figures."""
    # signoff sim exits 1 both for a run that failed and for a row that
    # missed its limit; only the first is a fault here, and it leaves its
    # row not measured or a group of runs failed.
    broken = re.search(r"(?m)^(row \S+, not measured: .*|\S+ \S+.*: \d+ of \d+ runs failed: .*)$", text)
    if broken:
        return broken[0]
    if code == 1 and not re.search(r"(?m)^row \S+, missed", text):
        return "exit 1 with no row missed"
    if code not in (0, 1):
        return f"exit {code}"
    return None


def measure(deck, folder, names, name="deck", timeout=TIMEOUT):
    """Run a deck and return the named figures; any missing name is an error."""
    found = figures(run(deck, folder, name, timeout))
    if missing := [key for key in names if key.lower() not in found]:
        raise SimulationError(f"{folder}/{name}.sp printed no {', '.join(missing)}")
    return found


# ------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------

def logical_lines(text, error=SimulationError):
    """Lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise error(f"continuation with nothing to continue: '{raw.strip()}'")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text, error=SimulationError):
    """{name: (ports, [instance lines])} of every .subckt in the netlist."""
    found, current = {}, None
    for line in logical_lines(text, error):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise error(f".subckt {words[1] if len(words) > 1 else ''} inside .subckt {current}")
            if len(words) < 2:
                raise error("a .subckt line without a name")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise error(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise error(f".subckt {current} has no .ends")
    return found
