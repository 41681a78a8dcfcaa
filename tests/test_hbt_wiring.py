# ------------------------------------------------------------------
# test_hbt_wiring.py   wiring resistance inside the HBT-only cells
# ------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from aloft_cells.analysis import hbt_wiring
from aloft_cells.analysis.gds_wiring import WiringError
from aloft_cells.driver import cells as sized
from conftest import CASES, ROOT, box, klayout_build, label, nm

M1, M2, M3 = (8, 0), (10, 0), (30, 0)
VIA2 = (29, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

PLAN = hbt_wiring.Plan({"e1": "1", "e2": "2"}, (("e1", "e2"), ("c1", "c2"), ("b1", "b2")))

# sheet and cut values of the two rule sets, for the hand figures
LEF = {"m1": 0.135, "m3": 0.103, "via": 20.0}
MAGIC = {"m1": 0.110, "m3": 0.088, "via": 9.0}

TRACK = 0.6         # um, emitter track, as tall as a 2 x 2 cut array
CUT = 0.19


# ------------------------------------------------------------------
# Synthetic cell
# ------------------------------------------------------------------

def device(layout):
    """A stand-in npn13G2: collector and base bars on Metal1 and an emitter plate on Metal2, centred on 0."""
    cell = layout.create_cell("npn13G2")
    box(cell, M1, -1.0, 1.0, 1.0, 1.3)
    box(cell, M1, -0.3, -0.7, 0.3, 0.7)
    box(cell, M1, -1.0, -1.3, 1.0, -1.0)
    box(cell, M2, -0.9, -0.8, 0.9, 0.8)
    return cell


def pin(cell, layer, text, left, bottom, right, top):
    box(cell, PIN[layer], left, bottom, right, top)
    label(cell, TEXT[layer], text, (left + right) / 2, (bottom + top) / 2)


def cuts(cell, layer, x, y):
    """A 2 x 2 array of cuts filling 0.6 x 0.6 um about (x, y)."""
    for dx in (-0.3, 0.11):
        for dy in (-0.3, 0.11):
            box(cell, layer, x + dx, y + dy, x + dx + CUT, y + dy + CUT)


def row(cell, unit, side, units, gap, y):
    """One side's units in a row at y, each emitter through a 2 x 2 Via2 array onto a Metal3 track.

    The track's pin spans x = 0 to 1; the first array starts 'gap' past it
    and the arrays follow 'gap' apart.  The collectors and the bases sit on
    Metal1 bars with their pins at the same end.
    """
    pitch = gap + 0.6
    first = 1.3 + gap
    xs = [first + k * pitch for k in range(units)]
    for x in xs:
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Vector(nm(x), nm(y)))))
        cuts(cell, VIA2, x, y)
    end = xs[-1] + 1.0
    box(cell, M3, 0, y - TRACK / 2, xs[-1] + 0.3, y + TRACK / 2)
    box(cell, M1, 0, y + 1.0, end, y + 1.3)
    box(cell, M1, 0, y - 1.3, end, y - 1.0)
    pin(cell, M3, f"e{side}", 0, y - TRACK / 2, 1, y + TRACK / 2)
    pin(cell, M1, f"c{side}", 0, y + 1.0, 1, y + 1.3)
    pin(cell, M1, f"b{side}", 0, y - 1.3, 1, y - 1.0)


def synthetic_cell(layout, first=(3, 10.0), second=(3, 10.0)):
    cell = layout.create_cell("hbt_synthetic")
    unit = device(layout)
    row(cell, unit, 1, *first, 0.0)
    row(cell, unit, 2, *second, -10.0)
    return cell


def synthetic(path, first=(3, 10.0), second=(3, 10.0), edit=None):
    """Side 1 at y = 0 and side 2 at y = -10, each (units, gap); edit(layout, cell) changes the cell before writing."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = synthetic_cell(layout, first, second)
    if edit is not None:
        edit(layout, cell)
    layout.write(str(path))
    return path


# the synthetic cell placed at (100, 50) in a driver, each port led out on its
# own metal to the net's label: (port, net, layer, wire x1, wire y1, wire y2)
LEADS = (("e1", "e1p", M3, 80.0, 49.7, 50.3), ("e2", "e1n", M3, 95.0, 39.7, 40.3),
         ("c1", "c1p", M1, 95.0, 51.0, 51.3), ("c2", "c1n", M1, 95.0, 41.0, 41.3),
         ("b1", "inp", M1, 95.0, 48.7, 49.0), ("b2", "inn", M1, 95.0, 38.7, 39.0))


def driver_of_synthetic(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = synthetic_cell(layout)
    top = layout.create_cell("vga_test")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(nm(100), nm(50)))))
    for port, net, layer, left, bottom, top_y in LEADS:
        box(top, layer, left, bottom, 100.5, top_y)
        label(top, TEXT[layer], net, left + 0.5, (bottom + top_y) / 2)
    layout.write(str(path))
    nets = {port: net for port, net, *_ in LEADS}
    kinds = {port: port[0] for port in nets}
    return hbt_wiring.Placement("xtest", "hbt_synthetic", "test", path, nets, 1, {}, kinds, [])


def by_hand(units, gap, rules):
    """Emitter figure of one side: the arrays' share and the track's weighted drops.

    The units' arrays are in parallel, each 4 cuts, so together they give
    cut / 4 / units.  The track piece before array k carries the currents of
    the units from k on, (units - k) / units of the side's, and array k sits
    at the sum of the drops up to it; the figure is the mean over the arrays.
    For three units this is cut / 12 + 14/9 sheet gap / width.
    """
    piece = rules["m3"] * gap / TRACK
    level, total = 0.0, 0.0
    for k in range(units):
        level += piece * (units - k) / units
        total += level
    return rules["via"] / 4 / units + total / units


def collector_by_hand(units, gap, rules):
    """Collector figure: Metal1 bar 0.3 um wide; the first piece runs from the pin to the first collector bar."""
    pieces = [gap - 0.7] + [gap - 1.4] * (units - 1)
    level, total = 0.0, 0.0
    for k, piece in enumerate(pieces):
        level += rules["m1"] * piece / 0.3 * (units - k) / units
        total += level
    return total / units


# ------------------------------------------------------------------
# Hand checks
# ------------------------------------------------------------------

def test_hand_figures_of_three_units():
    assert by_hand(3, 10.0, LEF) == pytest.approx(20 / 12 + 14 / 9 * 0.103 * 10 / 0.6)
    assert by_hand(3, 10.0, LEF) == pytest.approx(4.3370, abs=1e-4)


@pytest.mark.parametrize("rules, values", [(hbt_wiring.lef_rules, LEF), (hbt_wiring.magic_rules, MAGIC)])
def test_synthetic_cell_against_hand(tmp_path, rules, values):
    found = hbt_wiring.analyse(synthetic(tmp_path / "cell.gds"), PLAN, rules())
    for port, side in (("e1", "1"), ("e2", "2")):
        entry = found.entry(port, side)
        assert entry.units == 3 and entry.kind == "e"
        assert entry.ohm == pytest.approx(by_hand(3, 10.0, values), rel=0.01)
    assert found.entry("c1", "1").ohm == pytest.approx(collector_by_hand(3, 10.0, values), rel=0.01)


def test_sides_read_in_both_orders(tmp_path):
    """A longer track on one side shows as the same difference with its sign, whichever side it is."""
    rules = hbt_wiring.lef_rules()
    short, long = (3, 10.0), (3, 20.0)
    first = hbt_wiring.analyse(synthetic(tmp_path / "one.gds", short, long), PLAN, rules)
    second = hbt_wiring.analyse(synthetic(tmp_path / "two.gds", long, short), PLAN, rules)
    hand = by_hand(3, 20.0, LEF) - by_hand(3, 10.0, LEF)
    assert hand == pytest.approx(14 / 9 * 0.103 * 10 / 0.6)
    for found, sign in ((first, -1), (second, 1)):
        name, one, other = found.pairs()[0]
        assert name == "e"
        assert one.ohm - other.ohm == pytest.approx(sign * hand, rel=0.01)
    assert first.entry("e2", "2").ohm == pytest.approx(second.entry("e1", "1").ohm, rel=1e-9)


def test_driver_reference_takes_the_landing(tmp_path):
    """With the driver's wiring landing on the far end of side 1's track, the current runs the other way.

    The landing holds the last array, the middle array is 10 um of track
    away carrying two units' current and the first 10 um further with one,
    so the arrays sit at 0, 2/3 and 1 of one piece: 5/9 of a piece on average.
    """
    gds = synthetic(tmp_path / "cell.gds")
    far = 1.3 + 10.0 + 2 * 10.6 + 0.3
    references = {"Metal3": [db.Box(nm(far - 0.5), nm(-0.3), nm(far), nm(0.3)),
                             db.Box(nm(0), nm(-10.3), nm(1), nm(-9.7))],
                  "Metal1": [db.Box(0, nm(y + dy), nm(1), nm(y + dy + 0.3)) for y in (0, -10) for dy in (1.0, -1.3)]}
    found = hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules(), references)
    assert found.reference == "driver"
    assert found.entry("e1", "1").ohm == pytest.approx(20 / 12 + 5 / 9 * 0.103 * 10 / 0.6, rel=0.01)
    assert found.entry("e2", "2").ohm == pytest.approx(by_hand(3, 10.0, LEF), rel=0.01)


def test_label_reference_runs_on_to_the_label(tmp_path):
    """Each emitter track runs on past its pin to the label: 20.5 um more on side 1 and 5.5 um on side 2."""
    placement = driver_of_synthetic(tmp_path / "driver.gds")
    found = hbt_wiring.analyse_label(placement.gds, placement, hbt_wiring.lef_rules(), PLAN)
    assert found.reference == "label"
    sheet = 0.103 / TRACK
    assert found.entry("e1", "1").ohm == pytest.approx(by_hand(3, 10.0, LEF) + sheet * 20.5, rel=0.01)
    assert found.entry("e2", "2").ohm == pytest.approx(by_hand(3, 10.0, LEF) + sheet * 5.5, rel=0.01)


def test_label_missing_in_the_driver_fails(tmp_path):
    placement = driver_of_synthetic(tmp_path / "driver.gds")
    placement.nets["b2"] = "inx"
    with pytest.raises(WiringError, match="has no label inx"):
        hbt_wiring.analyse_label(placement.gds, placement, hbt_wiring.lef_rules(), PLAN)


# ------------------------------------------------------------------
# Cells that must fail
# ------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    with pytest.raises(WiringError, match="no GDS"):
        hbt_wiring.analyse(tmp_path / "absent.gds", PLAN, hbt_wiring.lef_rules())


def test_cell_without_units_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wires_only")
    box(cell, M3, 0, 0, 10, 0.6)
    pin(cell, M3, "e1", 0, 0, 1, 0.6)
    layout.write(str(tmp_path / "wires.gds"))
    with pytest.raises(WiringError, match="holds no npn13G2"):
        hbt_wiring.analyse(tmp_path / "wires.gds", PLAN, hbt_wiring.lef_rules())


def test_units_off_the_wiring_fail(tmp_path):
    """Units that touch none of the wiring leave every port without a unit: a failure, not zero ohm."""
    def lift(layout, cell):
        for instance in list(cell.each_inst()):
            instance.transform(db.Trans(db.Vector(0, nm(100))))
        cell.shapes(layout.layer(*VIA2)).clear()
    gds = synthetic(tmp_path / "cell.gds", edit=lift)
    with pytest.raises(WiringError, match="no unit has a terminal on a port"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_units_on_no_port_fail(tmp_path):
    def unlabel(layout, cell):
        for layer in TEXT.values():
            cell.shapes(layout.layer(*layer)).clear()
    gds = synthetic(tmp_path / "cell.gds", edit=unlabel)
    with pytest.raises(WiringError, match="no pin labelled"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_unit_cut_off_its_track_fails(tmp_path):
    def cut_track(layout, cell):
        shapes = cell.shapes(layout.layer(*M3))
        for shape in list(shapes.each()):
            if shape.bbox().bottom == nm(-10.3):
                shapes.erase(shape)
        box(cell, M3, 0, -10.3, 16, -9.7)
        box(cell, M3, 17, -10.3, 32.8, -9.7)
    gds = synthetic(tmp_path / "cell.gds", edit=cut_track)
    with pytest.raises(WiringError, match="emitter on no port"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_garbled_via_layer_fails(tmp_path):
    """Two cuts drawn as one bar are no cuts at all, never one cut of the bar's area."""
    gds = synthetic(tmp_path / "cell.gds", edit=lambda layout, cell: box(cell, VIA2, 1.5, -0.3, 2.3, -0.11))
    with pytest.raises(WiringError, match="Via2 shape .* is not a 0.19 um cut"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_slanted_metal_fails(tmp_path):
    def slant(layout, cell):
        points = [db.Point(nm(x), nm(y)) for x, y in ((0, 5), (3, 5), (4, 6), (0, 6))]
        cell.shapes(layout.layer(*M3)).insert(db.Polygon(points))
    gds = synthetic(tmp_path / "cell.gds", edit=slant)
    with pytest.raises(WiringError, match="not rectilinear"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_label_off_its_metal_fails(tmp_path):
    def move(layout, cell):
        texts = cell.shapes(layout.layer(*TEXT[M3]))
        for shape in list(texts.each()):
            if shape.text_string == "e1":
                texts.erase(shape)
        box(cell, PIN[M3], 0, 3, 1, 4)
        label(cell, TEXT[M3], "e1", 0.5, 3.5)
    gds = synthetic(tmp_path / "cell.gds", edit=move)
    with pytest.raises(WiringError, match="pin e1 lies on no metal"):
        hbt_wiring.analyse(gds, PLAN, hbt_wiring.lef_rules())


def test_magic_tech_without_a_value_fails(tmp_path):
    tech = tmp_path / "extract.tech"
    tech.write_text("extract\n variants (),(lvs)\n resist (allm1)/metal1 110\n contact via1 9000\nend\n")
    with pytest.raises(WiringError, match="gives no resistance of Metal2"):
        hbt_wiring.magic_rules(tech)


def test_magic_tech_values_of_the_kit():
    rules = hbt_wiring.magic_rules()
    assert rules.sheet["Metal1"] == pytest.approx(0.110)
    assert all(rules.sheet[f"Metal{k}"] == pytest.approx(0.088) for k in range(2, 6))
    assert all(rules.cut[f"Via{k}"] == pytest.approx(9.0) for k in range(1, 5))


# ------------------------------------------------------------------
# The driver's cells
# ------------------------------------------------------------------

@pytest.fixture(scope="session")
def driver_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("driver_cells")
    names = {placement.cell for placement in hbt_wiring.placements(folder).values()}
    jobs = [job for job in sized.jobs(folder) if job["name"] in names]
    done = klayout_build(jobs)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def pin_report(driver_cells):
    return hbt_wiring.driver_report(driver_cells, "pin")


def test_stage2_emitter_against_its_vias(pin_report):
    """Stage 2's emitter holds at least its vias: one Via2 and one Via3 cut a unit, then 2 + 2 cuts at the trunk."""
    report = pin_report
    for rules, cut in (("lef", 20.0), ("magic", 9.0)):
        found = report["xstage2"][rules]
        floor = 2 * cut / 6 + 2 * cut / 2
        for port, side in (("e1", "1"), ("e2", "2")):
            assert floor < found.entry(port, side).ohm < 1.6 * floor
    pair = report["xin"]["lef"]
    assert pair.entry("e1", "1").ohm == pytest.approx(pair.entry("e2", "2").ohm, abs=1e-3)


def test_driver_report_prints_every_side(pin_report):
    report = pin_report
    text = "\n".join(hbt_wiring.lines(report))
    values = dict(re.findall(r"^(\w+)\s+= (\S+)$", text, re.M))
    for name in ("xin_e1_ohm", "xin_e2_magic_ohm", "xin_e_difference_mohm", "xquad_bl_p_ohm", "xquad_bl_n_ohm",
                 "xquad_bl_difference_mohm", "xstage2_b_magic_difference_mohm"):
        assert name in values
    assert all(float(value) > 0 for name, value in values.items() if name.endswith("_ohm"))


# ------------------------------------------------------------------
# Stand-ins in the extracted netlist
# ------------------------------------------------------------------

def netlist(places, drop=None, extra=(), continued=False):
    """A flat vga_driver with every unit as Magic writes it, on the bare nets."""
    lines = [".subckt vga_driver inp inn outp outn vctrl iref vdd vss", "Rw1 e1p e1p__label7xn1 0.5"]
    number = 0
    for placement in places.values():
        for collector, base, emitter, _ in placement.devices:
            nets = (placement.nets[collector], placement.nets[base], placement.nets[emitter])
            if drop is not None and (placement.instance, nets) == drop:
                drop = None
                continue
            if continued:
                lines += [f"X{number} {' '.join(nets)} vss npn13g2", f"+ nx={placement.nx}"]
            else:
                lines.append(f"X{number} {' '.join(nets)} vss npn13g2 nx={placement.nx}")
            number += 1
    lines += ["X900 vss vss vss vss npn13g2 nx=1", *extra, ".ends vga_driver"]
    return "\n".join(lines) + "\n"


def stand_ins(places, ohm=2.0):
    """One stand-in on every signal net of every cell and side, all at one value."""
    found = []
    for instance, placement in places.items():
        sides = {}
        for (port, side), units in placement.units.items():
            sides.setdefault(port, []).append((side, units))
        for port, listed in sides.items():
            net = placement.nets[port]
            if net in hbt_wiring.SUPPLIES:
                continue
            for side, units in listed:
                suffix = f"_{side}" if len(listed) > 1 else ""
                found.append(hbt_wiring.StandIn(instance, net, side, placement.kinds[port], f"{instance}_{net}{suffix}",
                                                f"{net}__{instance}{suffix}", ohm, units))
    return found


def test_stand_ins_move_every_unit():
    places = hbt_wiring.placements()
    inserted = stand_ins(places)
    text, moved = hbt_wiring.rewrite(netlist(places), places, inserted)
    lines = text.splitlines()
    assert "Rxin_e1p e1p e1p__xin 2" in lines
    assert "Rxquad_bl_p bl bl__xquad_p 2" in lines
    assert moved[("xin", "e1p", "1")] == 96 and moved[("xstage2", "e2n", "2")] == 6
    assert moved[("xquad", "c1p", "p")] == 2
    units = [line.split() for line in lines if line.endswith("nx=1") and not line.startswith("X900")]
    assert not any(word in ("e1p", "e1n", "inp", "inn", "c1p", "c1n", "e2p", "e2n", "o1p", "o1n", "outp", "outn")
                   for words in units for word in words[1:4])
    # the quad's dump collectors stay on vdd
    assert sum(1 for line in lines if line.startswith("X") and line.split()[1] == "vdd") == 2


def test_one_milliohm_leaves_the_rest_unchanged():
    places = hbt_wiring.placements()
    given = netlist(places)
    text, _ = hbt_wiring.rewrite(given, places, stand_ins(places), ohm=1e-3)
    before, after = given.splitlines(), text.splitlines()
    added = [line for line in after if line.startswith("Rx")]
    assert added and all(line.endswith(" 0.001") for line in added)
    assert len(after) == len(before) + len(added)
    assert [line for line in after if not line.startswith("X") and line not in added] == \
        [line for line in before if not line.startswith("X")]


def test_continued_lines_are_read():
    places = hbt_wiring.placements()
    text, moved = hbt_wiring.rewrite(netlist(places, continued=True), places, stand_ins(places))
    assert moved[("xin", "inn", "2")] == 96
    assert not any(line.startswith("+") for line in text.splitlines())


def test_a_missing_unit_fails():
    places = hbt_wiring.placements()
    expected = "xin: 95 units with collector c1n, base inn, emitter e1n and nx 1, the size table gives 96"
    with pytest.raises(WiringError, match=expected):
        hbt_wiring.rewrite(netlist(places, drop=("xin", ("c1n", "inn", "e1n"))), places, stand_ins(places))


def test_an_unknown_unit_fails():
    places = hbt_wiring.placements()
    with pytest.raises(WiringError, match="no cell of the schematic holds"):
        hbt_wiring.rewrite(netlist(places, extra=["X901 c1p inp e1p vss npn13g2 nx=2"]), places, stand_ins(places))


def test_a_unit_on_a_net_piece_fails():
    places = hbt_wiring.placements()
    given = netlist(places).replace("c1n inn e1n vss", "c1n inn e1n__label7xn1 vss", 1)
    with pytest.raises(WiringError, match="no cell of the schematic holds"):
        hbt_wiring.rewrite(given, places, stand_ins(places))


def test_a_taken_node_name_fails():
    places = hbt_wiring.placements()
    with pytest.raises(WiringError, match="already has a node e1p__xin"):
        hbt_wiring.rewrite(netlist(places, extra=["Rw9 e1p e1p__xin 0.1"]), places, stand_ins(places))


def bench(netlist, tmp_path, *arguments):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if netlist is not None:
        environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "cell_wiring.py"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_bench_outside_signoff_fails(tmp_path):
    done = bench(None, tmp_path, "--plain")
    assert done.returncode == 2 and "signoff runs this bench" in done.stderr


def test_bench_fails_on_a_missing_unit(tmp_path):
    places = hbt_wiring.placements()
    path = tmp_path / "driver.spice"
    path.write_text(netlist(places, drop=("xstage2", ("outp", "o1p", "e2p"))))
    done = bench(path, tmp_path, "--plain")
    assert done.returncode == 1
    assert "xstage2: 5 units with collector outp, base o1p, emitter e2p and nx 1, the size table gives 6" in done.stderr


# ------------------------------------------------------------------
# Recorded check of the bench against the plain R+C run
# ------------------------------------------------------------------

def test_recorded_one_milliohm_run_reproduces_the_plain_run():
    record = json.loads((CASES / "cell_wiring" / "reproduce.json").read_text())
    names = {"gain_db", "bw_ghz", "peaking_db", "vos_mv"}
    assert set(record["signoff"]) == set(record["plain"]) == set(record["one_milliohm"]) == names
    for name in names:
        assert abs(record["plain"][name] - record["signoff"][name]) <= 1e-3
        assert abs(record["one_milliohm"][name] - record["plain"][name]) <= 0.01
