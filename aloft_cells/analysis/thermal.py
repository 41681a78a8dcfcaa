# ------------------------------------------------------------------
# thermal.py    input offset from the driver's heat sources
# ------------------------------------------------------------------

import argparse
import dataclasses
import math
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import kit
from . import spice
from ..rules.centroid import Traced
from ..rules.ring_and_dummy import RuleError, read, top_cell

COMMAND = "python -m aloft_cells.analysis.thermal"
GDS = spice.ROOT / "build" / "gds" / "vga_driver.gds"
SCHEMATIC = spice.ROOT / "schematics" / "vga_driver.spice"
WORK = spice.ROOT / "build" / "thermal"
TOP = "vga_driver"

# ------------------------------------------------------------------
# Silicon and the source model
# ------------------------------------------------------------------

# Bulk silicon, 148 (T/300)^-1.3 W/(m K): the power law of V. Palankovski's
# thesis (TU Wien, 2000), taken as other published thermal models quote it;
# the thesis itself was not read.
CONDUCTIVITY_300K    = 148.0
CONDUCTIVITY_POWER   = -1.3
KELVIN               = 273.15

# Closer than 2 um the point formula overstates the rise, because the heat
# leaves through the emitter stripe and collector, not a point.
NEAREST_UM           = 2.0
SAME_PLACE_UM        = 1e-3
TILE_UM              = 2.0

TARGET_UV            = 100.0
FINE_UV              = 10.0
REACH_UM             = 3000.0

# ------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------

VCTRL                = 1.2      # V, maximum gain, where the offset rows are judged
COMMON_MODE          = 1.2      # V below vdd at both inputs
REFERENCE            = "100u"
STEP_K               = 1.0      # each side of the corner temperature
POWER_AGREEMENT      = 0.01     # placed power against the power the sources deliver
SHARED_AGREEMENT     = 0.02     # power spread of the instances of one cell, whose placements look alike

PORTS = ("inp", "inn", "outp", "outn", "vctrl", "iref", "vdd", "vss")
DECK_NODES = ("cm", "cm", "outp", "outn", "vctrl", "iref", "vdd", "0")
NODESET = ("v(iref)=1.1 v(xdut.t1)={vdd-1.97} v(xdut.e1p)={vdd-1.95} v(xdut.e1n)={vdd-1.95} "
           "v(xdut.c1p)={vdd-1.2} v(xdut.c1n)={vdd-1.2} v(xdut.mid)={vdd-1.2} v(xdut.ti)=0.9 "
           "v(xdut.o1p)={vdd-0.2} v(xdut.o1n)={vdd-0.2} v(outp)={vdd-0.36} v(outn)={vdd-0.36} "
           "v(xdut.e2p)={vdd-1.05} v(xdut.e2n)={vdd-1.05}")

# Kit devices that dissipate: the device inside the kit's subcircuit and
# the expression of its power.  The r3_cmc resistor reports the power of
# one of its m segments, PSP's ids already holds its mult.
KINDS = {
    "npn13g2":      ("q", "qnpn13g2",      "{d}[p]"),
    "sg13_hv_nmos": ("n", "nsg13_hv_nmos", "{d}[ids] * {d}[vds]"),
    "rppd":         ("n", "nr1",           "{d}[power] * {d}[m]"),
}
PASSIVE = ("ptap1", "ntap1", "cap_cmim")
REACHES = {"npn13g2": "emitter", "sg13_hv_nmos": "drain", "rppd": "resistor"}
TERMINALS = {"npn13g2": 3, "sg13_hv_nmos": 3, "rppd": 2}     # the rest is body or substrate

GROUPS = {"xin": "input", "xre1": "re1", "xquad": "quad", "xrc1": "rc1", "xstage2": "stage2",
          "xre2": "re2", "xrc2": "rc2", "rload": "load", "xbank": "bank", "xcg": "control",
          "xrs": "control", "xrl": "control", "xdiv": "dividers"}
STAGE2 = "stage2"


class ThermalError(RuntimeError):
    pass


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Source:
    x: float            # um, top coordinates
    y: float
    power: float        # W
    group: str


@dataclasses.dataclass(frozen=True)
class Unit:
    x: float
    y: float
    side: str           # "A" on inp, "B" on inn


def conductivity(temp):
    """W/(m K) of bulk silicon at temp in C."""
    return CONDUCTIVITY_300K * ((temp + KELVIN) / 300.0) ** CONDUCTIVITY_POWER


def rise(sources, x, y, k, nearest=NEAREST_UM):
    """Temperature rise in K at (x, y) um from point sources on a half-space of silicon, P / (2 pi k r)."""
    total = 0.0
    for source in sources:
        distance = math.hypot(source.x - x, source.y - y)
        # a source on the point is the unit's own heat, which the model's rth holds
        if distance < SAME_PLACE_UM:
            continue
        total += source.power / (2 * math.pi * k * max(distance, nearest) * 1e-6)
    return total


def moved(sources, moves):
    """The sources with each group in moves shifted by its (dx, dy) in um."""
    if not moves:
        return list(sources)
    return [dataclasses.replace(s, x=s.x + moves[s.group][0], y=s.y + moves[s.group][1]) if s.group in moves else s
            for s in sources]


@dataclasses.dataclass
class Estimate:
    rise_a: float                   # K, mean over the A units
    rise_b: float
    slope: float                    # V/K, dVBE/dT of one unit
    groups: dict                    # {group: (power W, rise_a K, rise_b K)}

    @property
    def offset(self):
        """VBE(A) - VBE(B) at equal currents in V, the inp - inn that balances the pair."""
        return self.slope * (self.rise_a - self.rise_b)

    def group_offset(self, group):
        _, rise_a, rise_b = self.groups[group]
        return self.slope * (rise_a - rise_b)


def means(units, sources, k):
    sides = {"A": [], "B": []}
    for unit in units:
        sides[unit.side].append(rise(sources, unit.x, unit.y, k))
    if not sides["A"] or not sides["B"]:
        raise ThermalError(f"{len(sides['A'])} A and {len(sides['B'])} B units; the pair needs both sides")
    return sum(sides["A"]) / len(sides["A"]), sum(sides["B"]) / len(sides["B"])


def estimate(units, sources, k, slope, moves=None):
    """Mean rise of each side and of each source group; moves shifts groups by (dx, dy) um."""
    if moves and (unknown := set(moves) - {s.group for s in sources}):
        raise ThermalError(f"no source group {', '.join(sorted(unknown))} to move")
    placed = moved(sources, moves)
    groups = {}
    for group in sorted({s.group for s in placed}):
        members = [s for s in placed if s.group == group]
        groups[group] = (sum(s.power for s in members), *means(units, members, k))
    rise_a, rise_b = means(units, placed, k)
    return Estimate(rise_a, rise_b, slope, groups)


def clearance(units, sources, k, slope, limit_uv, start, group=STAGE2, alone=True):
    """Least move dx in um to the right, from start on, after which the offset stays under the limit.

    None if it is still over the limit REACH_UM further on.  With alone,
    only the group's own contribution is judged; otherwise the whole
    offset, with the other groups where they are.
    """
    own = [s for s in sources if s.group == group]
    others = [s for s in sources if s.group != group]
    if not own:
        raise ThermalError(f"no source group {group}")
    rest = 0.0
    if others and not alone:
        rise_a, rise_b = means(units, others, k)
        rest = slope * (rise_a - rise_b)

    def over(dx):
        rise_a, rise_b = means(units, moved(own, {group: (dx, 0.0)}), k)
        return abs(rest + slope * (rise_a - rise_b)) * 1e6 > limit_uv

    # steps that grow by 5 %, then halving inside the last step over the limit
    steps = [0.0, 1.0]
    while steps[-1] < REACH_UM:
        steps.append(min(REACH_UM, steps[-1] * 1.05))
    above = [step for step in steps if over(start + step)]
    if not above:
        return start
    if above[-1] == steps[-1]:
        return None
    low = above[-1]
    high = steps[steps.index(low) + 1]
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (middle, high) if over(start + middle) else (low, middle)
    return start + high


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def logical_lines(text):
    return spice.logical_lines(text, ThermalError)


def subcircuits(text):
    return spice.subcircuits(text, ThermalError)


def instance(line):
    """(name, nodes, model, {parameter: value}) of an instance line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise ThermalError(f"unreadable instance '{line}'")
    given = dict(word.split("=", 1) for word in words if "=" in word)
    return plain[0], plain[1:-1], plain[-1], given


def ngspice_form(text):
    """The schematic with every kit device written as a call of the kit's subcircuit, as ngspice reads it."""
    lines = []
    for line in logical_lines(text):
        if line[0] in "qmrc" and instance(line)[2] in (*KINDS, *PASSIVE):
            line = "x" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Device:
    path: str           # ngspice path of the kit subcircuit call, xdut.xin.xqa1
    instance: str       # top-level instance, or the device itself at the top level
    cell: str           # subcircuit of the instance, "" at the top level
    model: str
    ports: tuple        # terminals, as ports of the cell or nets of the top cell
    nets: tuple         # terminals, as nets of the top cell
    count: int          # emitters, drains or bodies that the layout draws
    parameters: str

    @property
    def vector(self):
        return "w_" + self.path.replace(".", "_")

    @property
    def expression(self):
        letter, inner, power = KINDS[self.model]
        return power.format(d=f"@{letter}.{self.path}.{inner}")

    @property
    def key(self):
        """The layout region that holds the device: collector and emitter, drain, or first terminal."""
        if self.model == "npn13g2":
            return self.ports[0], self.ports[2]
        return (self.ports[0],)

    @property
    def group(self):
        name = GROUPS.get(self.instance) or GROUPS.get(self.instance.rstrip("0123456789"))
        if name is None:
            raise ThermalError(f"instance {self.instance} of {TOP} belongs to no source group")
        return name


def count_of(model, given):
    if model == "npn13g2":
        return int(float(given.get("nx", 1)))
    if model == "sg13_hv_nmos":
        fingers = int(float(given.get("ng", 1)))
        if fingers % 2:
            raise ThermalError(f"sg13_hv_nmos with ng={fingers}: the drain count of odd fingers is not read")
        return int(float(given.get("m", 1))) * fingers // 2
    return int(float(given.get("m", 1)))


def devices(text, top=TOP):
    """[Device] of every dissipating kit device under the top cell, one level of primitives deep."""
    check_ports(text, top)
    found = subcircuits(text)
    listed = []
    for line in found[top][1]:
        name, nodes, model, given = instance(line)
        if model in KINDS:
            listed.append(Device(f"xdut.x{name}", name, "", model, tuple(nodes), tuple(nodes),
                                 count_of(model, given), ""))
            continue
        if model in PASSIVE:
            continue
        if not name.startswith("x"):
            raise ThermalError(f"{top}: no power reading for {name} ({model})")
        if model not in found:
            raise ThermalError(f"{top}: {name} calls {model}, which the netlist does not hold")
        inner_ports, inner_lines = found[model]
        if len(inner_ports) != len(nodes):
            raise ThermalError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
        mapping = dict(zip(inner_ports, nodes))
        for inner in inner_lines:
            device, terminals, kind, given = instance(inner)
            if kind in PASSIVE:
                continue
            if kind not in KINDS:
                raise ThermalError(f"{model}: no power reading for {device} ({kind})")
            signal = terminals[:TERMINALS[kind]]
            unknown = [t for t in signal if t not in mapping]
            if unknown:
                raise ThermalError(f"{model}.{device} has terminal {unknown[0]} on a net of its own")
            parameters = " ".join(f"{key}={value}" for key, value in given.items())
            listed.append(Device(f"xdut.{name}.x{device}", name, model, kind, tuple(terminals),
                                 tuple(mapping[t] for t in signal), count_of(kind, given), parameters))
    if not listed:
        raise ThermalError(f"no dissipating device under {top}")
    return listed


def check_ports(text, top=TOP):
    """Fail unless the netlist holds the top cell with the ports that the bench drives."""
    found = subcircuits(text)
    if top not in found:
        raise ThermalError(f"the netlist holds no .subckt {top}")
    if tuple(found[top][0]) != PORTS:
        raise ThermalError(f"{top} has ports {' '.join(found[top][0])}, the bench drives {' '.join(PORTS)}")


def input_units(listed):
    """(A devices, B devices): the npn13G2 whose base is inp, and those on inn."""
    sides = {side: [d for d in listed if d.model == "npn13g2" and d.nets[1] == net]
             for side, net in (("A", "inp"), ("B", "inn"))}
    if not sides["A"] or not sides["B"]:
        raise ThermalError(f"{len(sides['A'])} npn13G2 on inp and {len(sides['B'])} on inn")
    if {d.instance for d in sides["A"] + sides["B"]} != {sides["A"][0].instance}:
        raise ThermalError("the input units are not all in one instance")
    return sides["A"], sides["B"]


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def deck_node(net):
    return dict(zip(PORTS, DECK_NODES)).get(net, f"xdut.{net}")


def voltage(net):
    node = deck_node(net)
    return "0" if node == "0" else f"v({node})"


def operating_point_deck(header, netlist, listed):
    """Deck that prints the power of every device and the bias of one unit a side, at maximum gain."""
    side_a, side_b = input_units(listed)
    lines = ["* thermal: operating point of vga_driver at maximum gain",
             f".param iref = {REFERENCE}",
             header.rstrip(),
             f".include {netlist}",
             f".param vin = {{vdd-{COMMON_MODE:g}}}",
             "vdd   vdd   0     dc {vdd}",
             "iref  0     iref  dc {iref}",
             f"vc    vctrl 0     dc {VCTRL:g}",
             "vcm   cm    0     dc {vin}",
             "xdut  " + "  ".join(DECK_NODES) + f"  {TOP}",
             ".nodeset " + NODESET,
             ".control", "set numdgt=10", "op",
             "let supplied_w = -v(vdd) * i(vdd) - v(vctrl) * i(vc) - v(cm) * i(vcm) + v(iref) * @iref[dc]",
             "print supplied_w"]
    for device in listed:
        lines += [f"let {device.vector} = {device.expression}", f"print {device.vector}"]
    for side, unit in (("a", side_a[0]), ("b", side_b[0])):
        collector, base, emitter = unit.nets
        inner = f"@q.{unit.path}.qnpn13g2"
        lines += [f"let unit_{side}_vc = {voltage(collector)}", f"let unit_{side}_vb = {voltage(base)}",
                  f"let unit_{side}_ve = {voltage(emitter)}", f"let unit_{side}_ic = {inner}[ic]",
                  f"let unit_{side}_ib = {inner}[ib]",
                  " ".join(["print"] + [f"unit_{side}_{name}" for name in ("vc", "vb", "ve", "ic", "ib")])]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@dataclasses.dataclass
class OperatingPoint:
    powers: dict        # {device path: W}
    supplied: float     # W from every source of the bench
    bias: dict          # {name: value} of the two units


def read_operating_point(path, listed):
    """Powers and unit bias from the ngspice output of operating_point_deck; anything missing or unread fails."""
    path = Path(path)
    if not path.is_file():
        raise ThermalError(f"no operating point at {path}")
    text = path.read_text()
    if problem := spice.trouble(text):
        raise ThermalError(f"{path}: {problem}")
    try:
        found = spice.figures(text)
    except spice.SimulationError as error:
        raise ThermalError(f"{path}: {error}") from None
    bias_names = [f"unit_{side}_{name}" for side in "ab" for name in ("vc", "vb", "ve", "ic", "ib")]
    needed = ["supplied_w"] + [device.vector for device in listed] + bias_names
    if missing := [name for name in needed if name not in found]:
        raise ThermalError(f"{path} holds no {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''}")
    powers = {device.path: found[device.vector] for device in listed}
    # a device whose power is below -1 uW is no dissipator that this model can place
    if negative := [name for name, value in powers.items() if value < -1e-6]:
        raise ThermalError(f"{path}: negative power in {', '.join(negative[:3])}")
    if found["supplied_w"] <= 0:
        raise ThermalError(f"{path}: the sources deliver {found['supplied_w']:g} W")
    return OperatingPoint(powers, found["supplied_w"], {name: found[name] for name in bias_names})


def unit_bias(point):
    """(VBE, VCE in V, emitter current in A) of one input unit, the mean of the two sides."""
    bias = point.bias
    base = sum(bias[f"unit_{s}_vb"] - bias[f"unit_{s}_ve"] for s in "ab") / 2
    collector = sum(bias[f"unit_{s}_vc"] - bias[f"unit_{s}_ve"] for s in "ab") / 2
    current = sum(bias[f"unit_{s}_ic"] + bias[f"unit_{s}_ib"] for s in "ab") / 2
    if not current > 0 or not base > 0:
        raise ThermalError(f"the input units sit at {base:g} V and {current:g} A, not in forward bias")
    return base, collector, current


def slope_deck(header, unit, bias, temp):
    """Deck of one input unit at its emitter current, VBE at temp - STEP_K and temp + STEP_K."""
    base, collector, current = bias
    return "\n".join([
        "* thermal: dVBE/dT of one input unit",
        header.rstrip(),
        f"vb    b  0  dc {base:.6f}",
        f"vc    c  0  dc {collector:.6f}",
        f"ie    e  0  dc {current:.6e}",
        f"xq    c  b  e  0  npn13G2 {unit.parameters}",
        ".control", "set numdgt=10", "let vbe = vector(2)",
        f"option temp={temp - STEP_K:g}", "op", "let vbe[0] = v(b) - v(e)",
        f"option temp={temp + STEP_K:g}", "op", "let vbe[1] = v(b) - v(e)",
        f"let dvbe_dt = (vbe[1] - vbe[0]) / {2 * STEP_K:g}",
        "let unit_ic = @q.xq.qnpn13g2[ic]",
        "print dvbe_dt unit_ic",
        ".endc", ".end"]) + "\n"


def read_slope(text):
    found = spice.figures(text)
    if missing := [name for name in ("dvbe_dt", "unit_ic") if name not in found]:
        raise ThermalError(f"the unit run printed no {', '.join(missing)}")
    if not found["dvbe_dt"] < 0:
        raise ThermalError(f"dVBE/dT of {found['dvbe_dt']:g} V/K is no forward-biased junction")
    return found["dvbe_dt"], found["unit_ic"]


# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

def pieces(region, tile=TILE_UM):
    """[(x, y, area)] in um of a region cut into pieces no larger than tile on a side."""
    found = []
    step = round(tile * 1000)
    for polygon in region.each():
        box = polygon.bbox()
        across, up = math.ceil(box.width() / step), math.ceil(box.height() / step)
        whole = db.Region(polygon)
        for i in range(across):
            for j in range(up):
                cut = db.Region(db.Box(box.left + i * box.width() // across, box.bottom + j * box.height() // up,
                                       box.left + (i + 1) * box.width() // across,
                                       box.bottom + (j + 1) * box.height() // up))
                part = cut if polygon.is_box() else whole & cut
                if part.area():
                    middle = part.bbox().center()
                    found.append((middle.x / 1000, middle.y / 1000, part.area() / 1e6))
    return found


def emitters(region):
    return [(p.bbox().center().x / 1000, p.bbox().center().y / 1000, p.area() / 1e6) for p in region.each()]


class Drawn:
    """Device regions of the driver's GDS, traced from each primitive's port labels."""

    def __init__(self, gds, cells, top=TOP):
        self.gds = Path(gds)
        try:
            self.layout = read(self.gds)
            self.top = top_cell(self.layout, top)
        except RuleError as error:
            raise ThermalError(str(error)) from None
        self.cells = set(cells)
        self.placements = {}
        for placed in self.top.each_inst():
            name = self.layout.cell(placed.cell_index).name
            if placed.is_regular_array():
                raise ThermalError(f"{self.gds}: {name} is placed as an array")
            self.placements.setdefault(name, []).append(placed.dcplx_trans)
        self.traced = {}

    def region(self, cell, reach, label):
        if (cell, reach) not in self.traced:
            self.traced[cell, reach] = Traced(self.layout.cell(cell), reach)
        traced = self.traced[cell, reach]
        if not traced.labels(label):
            raise ThermalError(f"{self.gds}: {cell} has no label {label}")
        try:
            return traced.region_of(label)
        except RuleError as error:
            raise ThermalError(f"{self.gds}: {cell}: {error}") from None

    def held(self, cell, model, key):
        """(count, [(x, y, area)]) in the cell's own um: the emitters, drains or bodies of one device key."""
        if model == "npn13g2":
            collector, emitter = key
            found = self.region(cell, "emitter", emitter).inside(self.region(cell, "collector", collector))
            return found.count(), emitters(found)
        found = self.region(cell, REACHES[model], key[0])
        return found.count(), pieces(found)

    def bare(self):
        """[(cell, trans)] of top-level device cells, which no subcircuit of the schematic names."""
        return [(name, trans) for name, placements in self.placements.items() if name not in self.cells
                for trans in placements]

    def outline(self, cell):
        if len(self.placements.get(cell, [])) != 1:
            raise ThermalError(f"{self.gds}: {cell} is not placed once")
        return self.layout.cell(cell).dbbox().transformed(self.placements[cell][0])


def spots(points, trans):
    """[(x, y, share)] in top um of local (x, y, area) points under one placement, shares by area."""
    total = sum(area for _, _, area in points)
    found = []
    for x, y, area in points:
        point = trans * db.DPoint(x, y)
        found.append((point.x, point.y, area / total))
    return found


def place(drawn, listed, powers):
    """(units, sources): the input units with their sides, and every device's power spread over its drawn region."""
    side_a, side_b = input_units(listed)
    sides = {d.path: "A" for d in side_a} | {d.path: "B" for d in side_b}
    by_cell = {}
    for device in listed:
        by_cell.setdefault(device.cell, {}).setdefault(device.instance, []).append(device)
    units, sources = [], []
    for cell, instances in by_cell.items():
        if not cell:
            sources += place_bare(drawn, instances, powers)
            continue
        placements = drawn.placements.get(cell, [])
        if len(placements) != len(instances):
            raise ThermalError(f"{drawn.gds}: {cell} is placed {len(placements)} times, "
                               f"the schematic calls it {len(instances)} times")
        groups = {device.group for members in instances.values() for device in members}
        if len(groups) != 1:
            raise ThermalError(f"the instances of {cell} fall in groups {', '.join(sorted(groups))}")
        group = groups.pop()

        # one region per device key, shared by every instance of the cell
        keyed = {}
        for name, members in instances.items():
            for device in members:
                keyed.setdefault(device.key, {}).setdefault(name, []).append(device)
        for key, by_instance in keyed.items():
            members = next(iter(by_instance.values()))
            count, points = drawn.held(cell, members[0].model, key)
            expected = sum(device.count for device in members)
            if count != expected or not points:
                raise ThermalError(f"{drawn.gds}: {cell} draws {count} shapes for {'/'.join(key)}, "
                                   f"the schematic {expected}")
            totals = [sum(powers[device.path] for device in devices) for devices in by_instance.values()]
            if max(totals) - min(totals) > SHARED_AGREEMENT * max(totals):
                raise ThermalError(f"the {len(totals)} instances of {cell} dissipate {min(totals):g} to "
                                   f"{max(totals):g} W in {'/'.join(key)}, and no placement tells them apart")
            power = sum(totals) / len(totals)
            for trans in placements:
                sources += [Source(x, y, power * share, group) for x, y, share in spots(points, trans)]

            found = {sides.get(device.path) for device in members}
            if found != {None}:
                if len(found) != 1 or None in found or len(placements) != 1:
                    raise ThermalError(f"{cell} {'/'.join(key)} holds input units of both sides or other devices")
                side = found.pop()
                units += [Unit(x, y, side) for x, y, _ in spots(points, placements[0])]
    return units, sources


def place_bare(drawn, instances, powers):
    """Sources of the top cell's own devices, each matched to the one bare device cell of its kind."""
    layer = drawn.layout.find_layer(*kit.RES_BODY)
    candidates = [(cell, trans) for cell, trans in drawn.bare() if layer is not None
                  and not drawn.layout.cell(cell).shapes(layer).is_empty()]
    listed = [device for members in instances.values() for device in members]
    if any(device.model != "rppd" for device in listed) or len(listed) != len(candidates) or len(listed) > 1:
        raise ThermalError(f"{drawn.gds}: {len(candidates)} bare rppd cells in {TOP} for the top-level devices "
                           f"{', '.join(device.instance for device in listed)}")
    if not listed:
        return []
    (device,), ((cell, trans),) = listed, candidates
    body = db.Region(drawn.layout.cell(cell).shapes(layer))
    if body.count() != device.count:
        raise ThermalError(f"{drawn.gds}: {cell} draws {body.count()} bodies, {device.instance} has {device.count}")
    return [Source(x, y, powers[device.path] * share, device.group) for x, y, share in spots(pieces(body), trans)]


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    estimate: Estimate
    conductivity: float     # W/(m K)
    current: float          # A, collector current of one input unit
    units: list
    sources: list
    edge: float             # um, right edge of the input pair's outline
    supplied: float         # W

    def gap(self, dx=0.0):
        return min(s.x for s in self.sources if s.group == STAGE2) + dx - self.edge

    def clearance(self, limit_uv, alone=True):
        """Least gap in um, from the pair's outline on, beyond which stage 2 keeps the offset under the limit."""
        start = -self.gap()
        found = clearance(self.units, self.sources, self.conductivity, self.estimate.slope, limit_uv, start,
                          alone=alone)
        if found is None:
            return None
        return 0.0 if found == start else self.gap(found)


def analyse(header, temp, work=WORK, gds=GDS, schematic=SCHEMATIC):
    """Thermal offset at one corner: header sets the models, vdd and temperature, temp (C) is the same corner's."""
    work = Path(work)
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ThermalError(f"no schematic at {schematic}")
    text = schematic.read_text()
    listed = devices(text)
    drawn = Drawn(gds, subcircuits(text))
    side_a, _ = input_units(listed)
    edge = drawn.outline(side_a[0].cell).right

    work.mkdir(parents=True, exist_ok=True)
    netlist = work / f"{TOP}.spice"
    netlist.write_text(ngspice_form(text))
    spice.run(operating_point_deck(header, netlist.resolve(), listed), work, name="op")
    point = read_operating_point(work / "op.out", listed)
    slope, current = read_slope(spice.run(slope_deck(header, side_a[0], unit_bias(point), temp), work, name="unit"))

    units, sources = place(drawn, listed, point.powers)
    placed = sum(s.power for s in sources)
    if abs(placed - point.supplied) > POWER_AGREEMENT * point.supplied:
        raise ThermalError(f"the layout holds {placed * 1e3:.3f} mW of the {point.supplied * 1e3:.3f} mW "
                           f"that the bench's sources deliver")
    k = conductivity(temp)
    return Result(estimate(units, sources, k, slope), k, current, units, sources, edge, point.supplied)


def figures(result, moves=None):
    """Lines 'name = value' of one result, and '*' notes."""
    found, k = result.estimate, result.conductivity
    lines = [f"thermal_offset_uv = {found.offset * 1e6:.3f}",
             f"rise_a_mk = {found.rise_a * 1e3:.4f}",
             f"rise_b_mk = {found.rise_b * 1e3:.4f}",
             f"rise_difference_mk = {(found.rise_a - found.rise_b) * 1e3:.5f}",
             f"dvbe_dt_uv_per_k = {found.slope * 1e6:.2f}",
             f"unit_current_ua = {result.current * 1e6:.3f}",
             f"conductivity_w_per_mk = {k:.2f}",
             f"placed_mw = {sum(s.power for s in result.sources) * 1e3:.4f}",
             f"supplied_mw = {result.supplied * 1e3:.4f}"]
    for group, (power, _, _) in sorted(found.groups.items(), key=lambda item: -item[1][0]):
        lines += [f"{group}_mw = {power * 1e3:.4f}", f"{group}_uv = {found.group_offset(group) * 1e6:.3f}"]

    lines.append(f"stage2_gap_um = {result.gap():.2f}")
    for limit in (TARGET_UV, FINE_UV):
        for alone, name, what in ((True, "stage2", "stage 2's share"), (False, "offset", "the whole offset")):
            distance = result.clearance(limit, alone)
            if distance is None:
                lines.append(f"* {what} stays above {limit:g} uV with stage 2 up to {REACH_UM:g} um to the right")
                continue
            lines.append(f"{name}_gap_{limit:g}uv_um = {distance:.2f}")
            if distance == 0:
                lines.append(f"* {what} stays under {limit:g} uV wherever stage 2 sits right of the pair's outline")

    # the same heat on a pair split at its axis shows what the pattern cancels
    middle = sum(u.x for u in result.units) / len(result.units)
    halves = [dataclasses.replace(u, side="A" if u.x < middle else "B") for u in result.units]
    split = estimate(halves, result.sources, k, found.slope)
    lines.append(f"* A left and B right of the axis, the same heat would give {split.offset * 1e6:.2f} uV, "
                 f"stage 2 {split.group_offset(STAGE2) * 1e6:.2f} uV of it")
    if moves:
        shifted = estimate(result.units, result.sources, k, found.slope, moves)
        for group, (dx, dy) in moves.items():
            lines.append(f"* {group} moved by ({dx:g}, {dy:g}) um: {group} {shifted.group_offset(group) * 1e6:.3f} uV, "
                         f"whole offset {shifted.offset * 1e6:.3f} uV")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND.removeprefix("python -m "))
    parser.add_argument("--corner", nargs="+", default=["tt"], metavar="NAME",
                        help="corners of the specification or the crossings, such as tt slow_hot fast_cold")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--move", nargs=2, type=float, metavar=("DX", "DY"), help="stage 2 moved by DX, DY um")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    moves = {STAGE2: tuple(args.move)} if args.move else None
    failed = False
    for name in args.corner:
        started = time.monotonic()
        try:
            chosen = spice.corner(name)
        except KeyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        try:
            result = analyse(spice.header(chosen), chosen.temp, args.work / name, args.gds, args.schematic)
            lines = figures(result, moves)
        except (ThermalError, spice.SimulationError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"* {name}: {chosen.vdd:g} V, {chosen.temp:g} C, vctrl {VCTRL:g} V, {time.monotonic() - started:.1f} s")
        print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
