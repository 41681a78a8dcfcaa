# ------------------------------------------------------------------
# test_kit_netlist.py   the driver's netlist for the kit's LVS deck
# ------------------------------------------------------------------

import dataclasses
import json
import re

import klayout.db as db
import pytest

from aloft_cells import kit, lvs_kit
from aloft_cells.driver import kit_netlist, schematic
from aloft_cells.driver.sizes import SIZES, Capacitors, Pair, Resistors
from aloft_cells.layout import hvnmos
from aloft_cells.layout import ring as rings
from conftest import CASES, ROOT

TAP = re.compile(r"A=([0-9.]+)p\s+P=([0-9.]+)u")
DUMMY_PREFIXES = ("QD ", "RD ", "CD ", "MD ")


def blocks(text):
    """{subcircuit: lines from .subckt to .ends}."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = []
        if name:
            found[name].append(line)
        if words[:1] == [".ends"]:
            name = None
    return found


def box(width, height):
    return db.Box(-round(width * 500), -round(height * 500), round(width * 500), round(height * 500))


# ------------------------------------------------------------------
# Ring and rail figures by hand
# ------------------------------------------------------------------

# enclosure of the p+ ring (um) and the taps that the hand-written
# schematic gives for it
@pytest.mark.parametrize("inner, ptap, ntap", [
    ((10.0, 10.0), (25.44, 84.8), (55.52, 111.04)),           # guard_ring
    ((61.30, 36.78), (119.136, 397.12), (211.68, 423.36)),    # hbt_pair_abba
    ((79.80, 74.00), (186.0, 620.0), (323.12, 646.24)),       # cmim_array
])
def test_ring_taps_by_hand(inner, ptap, ntap):
    found = rings.taps(rings.boxes(box(*inner), rings.RingSizes()))
    assert found["ptap1"] == pytest.approx(ptap, rel=1e-9)
    assert found["ntap1"] == pytest.approx(ntap, rel=1e-9)


def test_rails_join_the_p_ring():
    # hvnmos_mirror_bank: a 78.20 um square ring and seven 76.20 x 0.60 um rails
    inner = box(78.2, 78.2)
    rail = hvnmos.rail_box(inner)
    assert (rail.width(), rail.height()) == (76200, 600)
    found = rings.taps(rings.boxes(inner, rings.RingSizes()), [rail] * 7)
    assert found["ptap1"] == pytest.approx((509.16, 1705.6), rel=1e-9)
    assert found["ntap1"] == pytest.approx((328.32, 656.64), rel=1e-9)


def test_row_dummies_include_both_ends():
    assert hvnmos.padded("RO") == "DROD"
    assert hvnmos.dummy_count(["ODO", "ORO", "ODO"]) == 8


# ------------------------------------------------------------------
# Library cells against their hand-written schematics
# ------------------------------------------------------------------

def hand_written(name):
    """(dummy count, {model: (A, P)}) from schematics/NAME.spice."""
    lines = (ROOT / "schematics" / f"{name}.spice").read_text().splitlines()
    dummies = [line for line in lines if line.startswith(DUMMY_PREFIXES)]
    assert len(dummies) == 1, name
    taps = {}
    for line in lines:
        words = line.split()
        if words[:1] in (["Rsub"], ["Rwell"]):
            area, perimeter = TAP.search(line).groups()
            taps[words[3]] = (float(area), float(perimeter))
    return int(re.search(r"\bm=(\d+)", dummies[0])[1]), taps


def test_plans_state_the_library_schematics(tmp_path):
    out = tmp_path / "statements.json"
    done = kit.klayout_zz(["-r", ROOT / "tests" / "kit_statements.py", "-rd", f"out={out}"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    found = json.loads(out.read_text())
    assert sorted(found) == ["cmim_array", "hbt_pair_abba", "hbt_steering_quad", "hvnmos_cg_pair", "hvnmos_mirror_bank",
                             "rppd_load_pair"]
    for name, stated in found.items():
        count, taps = hand_written(name)
        assert stated["dummies"] == count, name
        for model in ("ptap1", "ntap1"):
            assert stated[model] == pytest.approx(taps[model], rel=1e-9), (name, model)


# ------------------------------------------------------------------
# Size table
# ------------------------------------------------------------------

GARBLED_LOAD = dataclasses.replace(SIZES, load1=Resistors("130 ohm", 2.6, 4))
GARBLED = [
    (dataclasses.replace(SIZES, quad_nx=None), "quad_nx"),
    (dataclasses.replace(SIZES, input_pair=Pair(96, 1, None)), "input_pair.rows"),
    (dataclasses.replace(SIZES, stage2_pair="6 units"), "units"),
    (GARBLED_LOAD, "xrc1"),
    (dataclasses.replace(SIZES, emitter_capacitors=Capacitors(8.2, 3, 4)), "xce"),
    (dataclasses.replace(SIZES, divider_legs=("2", 3)), "sizes"),
]


@pytest.mark.parametrize("sizes, says", GARBLED)
def test_missing_or_garbled_sizes_fail(sizes, says):
    with pytest.raises(kit_netlist.NetlistError, match=re.escape(says)):
        kit_netlist.text(sizes)


def test_command_fails_on_garbled_sizes_and_leaves_no_netlist(monkeypatch, tmp_path, capsys):
    def refuse(*args, **kwargs):
        raise AssertionError("klayout ran on a garbled size table")

    stale = tmp_path / "vga_driver.spice"
    stale.write_text("* an older netlist\n")
    monkeypatch.setattr(kit_netlist, "SIZES", GARBLED_LOAD)
    monkeypatch.setattr(kit, "klayout_zz", refuse)
    assert kit_netlist.main(["--output", str(stale)]) == 1
    assert not stale.exists()
    assert "xrc1" in capsys.readouterr().err


def test_plans_need_the_kit_pcells():
    with pytest.raises(kit.KitError):
        kit_netlist.text()


# ------------------------------------------------------------------
# The driver against the kit's deck
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_spice(tmp_path_factory):
    path = tmp_path_factory.mktemp("kit_netlist") / "vga_driver.spice"
    assert kit_netlist.main(["--output", str(path)]) == 0
    return path


def test_netlist_is_the_schematic_with_dummies_and_tap_figures(kit_spice):
    text = kit_spice.read_text()
    assert f"Generated by '{kit_netlist.COMMAND}'" in text
    stated, drawn = blocks(text), blocks(schematic.text())
    assert list(stated) == list(drawn)
    for name, lines in drawn.items():
        kept = [TAP.sub("", line).rstrip() for line in stated[name] if not line.startswith(DUMMY_PREFIXES)]
        if name == "vga_driver":
            kept = [line.replace("Rload   outp outn sub ", "Rload   outp outn vss ") for line in kept]
        assert kept == lines, name
    for name in set(drawn) - {"vga_driver"}:
        assert len(TAP.findall("\n".join(stated[name]))) == 2, name


def test_kit_deck_matches_the_driver(driver_gds, kit_spice, tmp_path):
    matched, lines = lvs_kit.run("vga_driver", driver_gds, kit_spice, tmp_path)
    assert matched and lines == [], lines


def differing(lvsdb):
    lvs = db.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    xref = lvs.xref()
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    return {(pair.second() or pair.first()).name.lower() for pair in xref.each_circuit_pair() if pair.status() not in good}


def planted(text, fault):
    """The netlist with one fault in one subcircuit; fails when the fault finds no line to change."""
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.split()[:2] == [".subckt", fault["subcircuit"]]))
    end = next(k for k in range(start, len(lines)) if lines[k].startswith(".ends"))
    hits = [k for k in range(start, end) if lines[k].split()[:1] == [fault["device"]]]
    assert len(hits) == 1, fault
    k = hits[0]
    if fault.get("remove"):
        del lines[k]
    for field, factor in fault.get("scale", {}).items():
        unit = "p" if field == "A" else "u"
        value = float(re.search(rf"\b{field}=([0-9.]+){unit}", lines[k])[1])
        lines[k] = re.sub(rf"\b{field}=[0-9.]+{unit}", f"{field}={value * factor:.10g}{unit}", lines[k])
    changed = "\n".join(lines) + "\n"
    assert changed != text, fault
    return changed


@pytest.mark.parametrize("case", sorted(path.name for path in (CASES / "kit_netlist").glob("*.json")))
def test_a_planted_fault_fails_in_its_subcircuit(driver_gds, kit_spice, tmp_path, case):
    fault = json.loads((CASES / "kit_netlist" / case).read_text())
    netlist = tmp_path / "vga_driver.spice"
    netlist.write_text(planted(kit_spice.read_text(), fault))
    matched, lines = lvs_kit.run("vga_driver", driver_gds, netlist, tmp_path / "run")
    assert not matched
    assert any(line.startswith("device") for line in lines)
    found = differing(tmp_path / "run" / "vga_driver.lvsdb")
    assert fault["subcircuit"] in found
    assert found <= {fault["subcircuit"], "vga_driver"}
