# ------------------------------------------------------------------
# test_thermal.py   thermal offset: model, layout, operating point
# ------------------------------------------------------------------

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from aloft_cells.analysis import spice
from aloft_cells.analysis import thermal as th
from aloft_cells.layout.patterns import pair_rows

BENCH = ROOT / "benches" / "thermal.py"
SLOPE = -1.1245e-3      # V/K, about the input unit's at tt


def pair(a, b):
    return [th.Unit(*a, "A"), th.Unit(*b, "B")]


# ------------------------------------------------------------------
# Model against the hand formula
# ------------------------------------------------------------------

def test_one_source_by_hand():
    # 1 mW at 20 um from A and 30 um from B, silicon at 27 C
    k = 148.0 * (300.15 / 300.0) ** -1.3                      # 147.90 W/(m K)
    hot = 1e-3 / (2 * math.pi * k * 20e-6)                      # 53.80 mK
    cold = 1e-3 / (2 * math.pi * k * 30e-6)                     # 35.87 mK
    assert k == pytest.approx(147.90, abs=0.01)
    assert hot == pytest.approx(0.05380, rel=1e-3) and cold == pytest.approx(0.03587, rel=1e-3)

    found = th.estimate(pair((0.0, 0.0), (10.0, 0.0)), [th.Source(-20.0, 0.0, 1e-3, "heat")], th.conductivity(27), SLOPE)
    assert found.rise_a == pytest.approx(hot, rel=1e-9)
    assert found.rise_b == pytest.approx(cold, rel=1e-9)
    # A is 17.93 mK hotter, so its VBE is 20.17 uV lower
    assert found.offset == pytest.approx(SLOPE * (hot - cold), rel=1e-9)
    assert found.offset * 1e6 == pytest.approx(-20.167, abs=0.001)
    assert found.group_offset("heat") == pytest.approx(found.offset)


@pytest.mark.parametrize("nearer", ["A", "B"])
def test_unequal_sources_in_both_orders(nearer):
    sign = 1 if nearer == "A" else -1
    sources = [th.Source(sign * -40.0, 0.0, 3e-3, "big"), th.Source(sign * 40.0, 0.0, 1e-3, "small")]
    found = th.estimate(pair((-5.0, 0.0), (5.0, 0.0)), sources, th.conductivity(27), SLOPE)
    k = th.conductivity(27)
    near, far = 1 / 35e-6, 1 / 45e-6
    hotter = (3e-3 * near + 1e-3 * far) / (2 * math.pi * k)
    cooler = (3e-3 * far + 1e-3 * near) / (2 * math.pi * k)
    expected = SLOPE * (hotter - cooler) * sign
    assert found.offset == pytest.approx(expected, rel=1e-9)
    assert (found.offset < 0) == (nearer == "A")
    assert found.group_offset("big") + found.group_offset("small") == pytest.approx(found.offset)


def test_both_orders_are_opposite():
    units = pair((-5.0, 0.0), (5.0, 0.0))
    k = th.conductivity(125)
    left = th.estimate(units, [th.Source(-40.0, 3.0, 3e-3, "g"), th.Source(40.0, 3.0, 1e-3, "g")], k, SLOPE)
    right = th.estimate(units, [th.Source(40.0, 3.0, 3e-3, "g"), th.Source(-40.0, 3.0, 1e-3, "g")], k, SLOPE)
    assert left.offset == pytest.approx(-right.offset, rel=1e-12) and left.offset != 0


def test_conductivity_falls_with_temperature():
    assert th.conductivity(26.85) == pytest.approx(148.0)
    assert th.conductivity(125) == pytest.approx(148.0 * (398.15 / 300) ** -1.3)
    assert th.conductivity(-40) > th.conductivity(27) > th.conductivity(125)


def test_nearest_distance_and_own_heat():
    k = th.conductivity(27)
    assert th.rise([th.Source(0.5, 0.0, 1e-3, "g")], 0.0, 0.0, k) == \
        pytest.approx(1e-3 / (2 * math.pi * k * th.NEAREST_UM * 1e-6))
    assert th.rise([th.Source(0.0, 0.0, 1e-3, "g")], 0.0, 0.0, k) == 0.0


def test_moving_a_group_away_lowers_its_share():
    units = pair((-5.0, 0.0), (5.0, 0.0))
    sources = [th.Source(20.0, 0.0, 1e-3, "stage2")]
    k = th.conductivity(27)
    here = th.estimate(units, sources, k, SLOPE).offset
    there = th.estimate(units, sources, k, SLOPE, {"stage2": (100.0, 0.0)}).offset
    assert 0 < there < here
    with pytest.raises(th.ThermalError):
        th.estimate(units, sources, k, SLOPE, {"quad": (1.0, 0.0)})


def test_clearance_by_hand():
    # 1 mW at x = s right of A at -5 and B at +5 gives
    # |SLOPE| P / (2 pi k) (1/(s - 5) - 1/(s + 5)) = scale 10 / (s^2 - 25)
    units = pair((-5.0, 0.0), (5.0, 0.0))
    k = th.conductivity(27)
    sources = [th.Source(20.0, 0.0, 1e-3, "stage2")]
    scale = abs(SLOPE) * 1e-3 / (2 * math.pi * k) * 1e12       # 1210 uV um
    distance = math.sqrt(scale * 10 / 10.0 + 25.0)              # 35.14 um, where it falls to 10 uV
    assert distance == pytest.approx(35.14, abs=0.01)
    found = th.clearance(units, sources, k, SLOPE, 10.0, start=0.0)
    assert 20.0 + found == pytest.approx(distance, abs=0.02)
    assert th.clearance(units, sources, k, SLOPE, 1e3, start=0.0) == 0.0
    assert th.clearance(units, sources, k, SLOPE, 1e-9, start=0.0) is None


def test_one_side_alone_fails():
    with pytest.raises(th.ThermalError):
        th.estimate([th.Unit(0.0, 0.0, "A")], [th.Source(10.0, 0.0, 1e-3, "g")], th.conductivity(27), SLOPE)


# ------------------------------------------------------------------
# Schematic and operating point
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def listed():
    return th.devices(th.SCHEMATIC.read_text())


def test_devices_of_the_schematic(listed):
    side_a, side_b = th.input_units(listed)
    assert len(side_a) == len(side_b) == 96
    assert {d.instance for d in side_a} == {"xin"} and side_a[0].nets == ("c1p", "inp", "e1p")
    assert sum(d.model == "npn13g2" for d in listed) == 192 + 12 + 4
    assert [d.path for d in listed if d.cell == ""] == ["xdut.xrload"]
    assert {d.group for d in listed} >= {"input", "stage2", "quad", "bank", "rc1", "rc2", "load"}


def test_ngspice_form():
    text = ".subckt a c b e vss\nQ1 c b e vss npn13G2 Nx=1\nRsub vss sub ptap1\nR2 c b 100\n.ends a\n"
    assert th.ngspice_form(text).splitlines()[1:4] == ["xq1 c b e vss npn13g2 nx=1", "xrsub vss sub ptap1",
                                                      "r2 c b 100"]


def test_netlist_of_another_circuit_fails():
    text = th.SCHEMATIC.read_text()
    with pytest.raises(th.ThermalError):
        th.devices(text.replace(".subckt vga_driver inp inn", ".subckt vga_driver inn inp"))
    with pytest.raises(th.ThermalError):
        th.check_ports("* empty\n.end\n")


def operating_point(listed):
    """Text as ngspice prints it: 1 mW a device, both units forward biased."""
    lines = ["No. of Data Rows : 1", f"supplied_w = {len(listed) * 1e-3:.6e}"]
    lines += [f"{device.vector} = 1.000000e-03" for device in listed]
    for side in "ab":
        lines += [f"unit_{side}_vc = 2.255", f"unit_{side}_vb = 2.1", f"unit_{side}_ve = 1.35",
                  f"unit_{side}_ic = 2.1e-05", f"unit_{side}_ib = 1.0e-07"]
    return "\n".join(lines) + "\n"


def test_operating_point_is_read(listed, tmp_path):
    path = tmp_path / "op.out"
    path.write_text(operating_point(listed))
    found = th.read_operating_point(path, listed)
    assert sum(found.powers.values()) == pytest.approx(found.supplied)
    assert th.unit_bias(found) == pytest.approx((0.75, 0.905, 2.11e-5))


def test_missing_operating_point_fails(listed, tmp_path):
    with pytest.raises(th.ThermalError, match="no operating point"):
        th.read_operating_point(tmp_path / "op.out", listed)


GARBLES = {
    "empty": lambda text: "",
    "nan": lambda text: text.replace("= 1.000000e-03", "= nan", 1),
    "word": lambda text: text.replace("= 1.000000e-03", "= -", 1),
    "dropped": lambda text: "\n".join(line for line in text.splitlines() if "xstage2_xqb3" not in line),
    "cut": lambda text: text[: len(text) // 2],
    "error": lambda text: text + "Error: no such vector w_xdut_xin_xqa1\n",
    "negative": lambda text: text.replace("= 1.000000e-03", "= -2.0e-03", 1),
    "no_bias": lambda text: "\n".join(line for line in text.splitlines() if "unit_b_ic" not in line),
}


@pytest.mark.parametrize("damage", sorted(GARBLES))
def test_garbled_operating_point_fails(listed, tmp_path, damage):
    path = tmp_path / "op.out"
    path.write_text(GARBLES[damage](operating_point(listed)))
    with pytest.raises(th.ThermalError):
        th.read_operating_point(path, listed)


def test_slope_must_be_printed_and_negative():
    assert th.read_slope("dvbe_dt = -1.12e-03\nunit_ic = 2.1e-05\n") == (-1.12e-3, 2.1e-5)
    with pytest.raises(th.ThermalError):
        th.read_slope("unit_ic = 2.1e-05\n")
    with pytest.raises(th.ThermalError):
        th.read_slope("dvbe_dt = 1.12e-03\nunit_ic = 2.1e-05\n")


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def test_sides_from_the_layout_follow_the_pattern(driver_gds, listed):
    drawn = th.Drawn(driver_gds, th.subcircuits(th.SCHEMATIC.read_text()))
    units, sources = th.place(drawn, listed, {device.path: 1e-3 for device in listed})
    side = {(unit.x, unit.y): unit.side for unit in units}
    xs = sorted({unit.x for unit in units})
    ys = sorted({unit.y for unit in units}, reverse=True)
    assert ["".join(side[x, y] for x in xs) for y in ys] == pair_rows(96, 12, repeat=True)

    # the B group is the A group turned about the pair's centre
    centre = drawn.outline("hbt_pair_abba_input").center()
    turned = sorted((round(2 * centre.x - u.x, 3), round(2 * centre.y - u.y, 3)) for u in units if u.side == "A")
    assert turned == sorted((round(u.x, 3), round(u.y, 3)) for u in units if u.side == "B")

    assert sum(source.power for source in sources) == pytest.approx(len(listed) * 1e-3)
    box = drawn.outline("hbt_pair_abba_stage2")
    stage2 = [source for source in sources if source.group == "stage2"]
    assert len(stage2) == 12 and all(box.left < s.x < box.right and box.bottom < s.y < box.top for s in stage2)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(th.ThermalError, match="no such GDS"):
        th.Drawn(tmp_path / "none.gds", [])
    with pytest.raises(th.ThermalError, match="no such GDS"):
        th.analyse("* no header\n", 27.0, tmp_path, gds=tmp_path / "none.gds")


def test_layout_of_another_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("hbt_pair_abba")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(th.ThermalError, match="no cell vga_driver"):
        th.Drawn(tmp_path / "other.gds", [])


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def run(arguments, folder, **given):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(given)
    environment.setdefault("SIGNOFF_DIR", str(folder))
    return subprocess.run([sys.executable, str(BENCH), *arguments], capture_output=True, text=True,
                          env=environment, timeout=600)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                   if " = " in line and not line.startswith("*"))}


def test_bench_at_tt(driver_gds, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner("tt")))
    done = run([str(driver_gds)], tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(th.SCHEMATIC),
               SIGNOFF_TEMP="27", SIGNOFF_CORNER="tt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert abs(found["thermal_offset_uv"]) < th.TARGET_UV
    assert found["thermal_offset_uv"] == pytest.approx(
        found["dvbe_dt_uv_per_k"] * (found["rise_a_mk"] - found["rise_b_mk"]) * 1e-3, abs=2e-3)
    assert found["placed_mw"] == pytest.approx(found["supplied_mw"], rel=th.POWER_AGREEMENT)
    assert found["stage2_mw"] > 1 and found["bank_mw"] > 1 and found["quad_mw"] > 1
    assert -1.6e3 < found["dvbe_dt_uv_per_k"] < -0.6e3
    assert found["stage2_gap_um"] > 0


def test_bench_without_signoff_fails(tmp_path):
    done = run([], tmp_path)
    assert done.returncode == 2 and "SIGNOFF_HEADER" in done.stderr


def test_bench_without_a_layout_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = run([str(tmp_path / "none.gds")], tmp_path, SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(th.SCHEMATIC), SIGNOFF_TEMP="27")
    assert done.returncode == 1 and "no such GDS" in done.stderr


def test_bench_with_another_netlist_fails(driver_gds, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    other = tmp_path / "other.spice"
    other.write_text("* empty\n.end\n")
    done = run([str(driver_gds)], tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(other),
               SIGNOFF_TEMP="27")
    assert done.returncode == 1 and "no .subckt vga_driver" in done.stderr


def test_bench_with_a_failing_simulation_fails(driver_gds, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=3.3\n")
    done = run([str(driver_gds)], tmp_path, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(th.SCHEMATIC),
               SIGNOFF_TEMP="27")
    assert done.returncode == 1 and done.stdout.strip() == ""
