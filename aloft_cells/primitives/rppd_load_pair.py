# ------------------------------------------------------------------
# rppd_load_pair.py   interdigitated rppd pair with end dummies
# ------------------------------------------------------------------

import dataclasses

import klayout.db as db

from .. import kit, params
from ..layout import pcells
from ..layout import ring as rings
from ..layout.draw import Canvas, nm

PORTS = ("a1", "a2", "b1", "b2", "vss", "vdd")

SHEET = 260.0           # rppd ohm per square, typical
HEAD = 35.0             # ohm um at each head (the kit's Rzspec)
GRID_UM = 0.01          # the PCell draws a width off this grid without contacts

# ------------------------------------------------------------------
# Wiring plan in nm
# ------------------------------------------------------------------

GAP = 600               # EXTBlock to EXTBlock between segments
TRACK_GAP = 2000       # the two legs' tracks at one end, kept apart for their coupling
TRACK_OFFSET = 500
RING_CLEARANCE = 1000
LABEL_REACH = 1500      # tracks run past the row for their labels


def interleaved(segments):
    """A B B A ... then the same turned, so both legs share one centroid.

    From four segments a leg, each leg also has the same summed distance
    from the row's centre, so tracks fed at the centre load both legs alike.
    """
    half = "".join("ABBA"[k % 4] for k in range(segments))
    return half + half[::-1]


def segment_length(resistance, segments, width):
    """Length in um of one segment, from the sheet and head resistance, on the 5 nm grid."""
    each = resistance * segments
    return round(width * (each - 2 * HEAD / width) / SHEET / 0.005) * 0.005


@dataclasses.dataclass(frozen=True)
class Params:
    resistance: float = 200.0   # ohm per leg
    width: float = 2.4          # um per segment
    segments: int = 4           # per leg, in parallel
    track: float = 0.6          # um, Metal3 tracks at both ends
    stub: float = 0.5           # um, Metal2 from each segment end up to its track
    tall_via1: bool = False     # Via1 under the whole stub, not only on the end pad
    ring: rings.RingSizes = rings.RingSizes()
    kit: str = kit.KIT

    def check(self):
        params.kit_name(self.kit)
        params.resistance("resistance", self.resistance, 1.0)
        params.length("width", self.width, 0.5)
        if abs(self.width / GRID_UM - round(self.width / GRID_UM)) > 1e-6:
            raise params.ParameterError("width", f"{self.width} um is off the 10 nm grid, where the rppd PCell draws no contacts")
        params.even("segments", self.segments)
        params.length("track", self.track, 0.6)
        params.length("stub", self.stub, 0.5)
        if not isinstance(self.tall_via1, bool):
            raise params.ParameterError("tall_via1", f"{self.tall_via1!r} is not true or false")
        if self.stub > self.width:
            raise params.ParameterError("stub", f"{self.stub} um is wider than the {self.width} um segment")
        length = self.length
        if length < 0.5:
            raise params.ParameterError("segments", f"{self.segments} segments of {self.width} um give {length:.3f} um, "
                                        "below the 0.5 um the rppd PCell draws")
        if length > 100:
            raise params.ParameterError("resistance", f"{self.resistance} ohm needs segments {length:.1f} um long")
        self.ring.check()
        return self

    @property
    def length(self):
        return segment_length(self.resistance, self.segments, self.width)


class LoadPair:
    def __init__(self, layout, p: Params):
        self.p = p
        self.cell = pcells.device(layout, "rppd", w=f"{p.width:.3f}u", l=f"{p.length:.3f}u", b=0)
        pads = sorted(pcells.shapes_on(self.cell, kit.METAL1), key=lambda box: box.center().y)
        self.bottom_pad, self.top_pad = pads[0], pads[-1]
        self.outline = self.cell.bbox()
        self.pitch = self.outline.width() + GAP
        self.pattern = "D" + interleaved(p.segments) + "D"
        self.x_left = -len(self.pattern) * self.pitch // 2
        track = nm(p.track)
        top = self.top_pad.top + TRACK_OFFSET
        bottom = self.bottom_pad.bottom - TRACK_OFFSET
        self.tracks = {"a1": (top, top + track), "b1": (top + track + TRACK_GAP, top + 2 * track + TRACK_GAP),
                       "a2": (bottom - track, bottom), "b2": (bottom - 2 * track - TRACK_GAP, bottom - track - TRACK_GAP)}

    def slot_x(self, column):
        """x of the segment body's left edge."""
        return self.x_left + column * self.pitch + (self.pitch - nm(self.p.width)) // 2

    @property
    def inner_box(self):
        left = self.x_left - LABEL_REACH - RING_CLEARANCE
        return db.Box(left, self.tracks["b2"][0] - RING_CLEARANCE, -left, self.tracks["b1"][1] + RING_CLEARANCE)

    @property
    def dummies(self):
        return self.pattern.count("D")

    def draw(self, top):
        canvas = Canvas(top)
        ring = self.inner_box
        ends = (self.slot_x(1), self.slot_x(len(self.pattern) - 2) + nm(self.p.width))
        for net, (low, high) in self.tracks.items():
            canvas.box(kit.METAL3, self.x_left - LABEL_REACH, low, ends[1], high)
            canvas.box((kit.METAL3[0], kit.PIN), self.x_left - LABEL_REACH, low, self.x_left - LABEL_REACH + 600, high)
            canvas.label(3, net, self.x_left - LABEL_REACH + 300, (low + high) // 2)
        for column, role in enumerate(self.pattern):
            x = self.slot_x(column)
            slot = canvas.moved(db.Trans(x, 0))
            slot.place(self.cell, db.Trans())
            if role == "D":
                reach = (ring.left - x - 10) if column == 0 else (ring.right - x + 10)
                for pad in (self.top_pad, self.bottom_pad):
                    slot.box(kit.METAL1, min(pad.left, reach), pad.bottom, max(pad.right, reach), pad.top)
                continue
            leg = role.lower()
            half = nm(self.p.stub) // 2
            for pad, net in ((self.top_pad, f"{leg}1"), (self.bottom_pad, f"{leg}2")):
                low, high = self.tracks[net]
                centre = (pad.left + pad.right) // 2
                # The end pad holds one row of Via1 cuts.  A tall array runs Metal1
                # on from the pad to the far edge of the track, for a low-ohm leg
                # whose contacts would otherwise add a fraction of its value.
                if self.p.tall_via1:
                    slot.via(1, 2, centre - half, min(pad.bottom, low), centre + half, max(pad.top, high))
                else:
                    slot.via(1, 2, centre - half, pad.bottom, centre + half, pad.top)
                    slot.box(kit.METAL2, centre - half, min(pad.bottom, low), centre + half, max(pad.top, high))
                slot.via(2, 3, centre - half, low, centre + half, high)
        rings.label(canvas, rings.draw(canvas, ring, self.p.ring))
        group = db.Box(ends[0] - GAP // 2, self.outline.bottom, ends[1] + GAP // 2, self.outline.top)
        canvas.box(kit.MATCHED_GROUP, group.left, group.bottom, group.right, group.top)


def build(layout, p: Params, name="rppd_load_pair"):
    p.check()
    top = layout.create_cell(name)
    LoadPair(layout, p).draw(top)
    return top
