# ------------------------------------------------------------------
# sizes.py      device sizes of vga_driver, one table
# ------------------------------------------------------------------

import dataclasses

REFERENCE = 100e-6          # A into iref


@dataclasses.dataclass(frozen=True)
class Pair:
    units: int
    nx: int
    rows: int
    outer: str = "b"        # channel kind at the array's top and bottom edges


@dataclasses.dataclass(frozen=True)
class Resistors:
    resistance: float       # ohm per leg
    width: float            # um per segment
    segments: int           # per leg, in parallel
    track: float = 0.6      # um, end tracks
    stub: float = 0.5       # um, segment end to track
    tall_via1: bool = False


@dataclasses.dataclass(frozen=True)
class Capacitors:
    unit: float             # um, square unit
    rows: int
    columns: int


@dataclasses.dataclass(frozen=True)
class Sizes:
    # stage 1
    tail1: int = 40                                     # ratio to the reference
    input_pair: Pair = Pair(96, 1, 12)
    degeneration1: Resistors = Resistors(4.0, 14.0, 4, track=3.0, stub=13.0, tall_via1=True)
    quad_nx: int = 4
    load1: Resistors = Resistors(130.0, 2.6, 4)

    # stage 2
    tail2: int = 60
    stage2_pair: Pair = Pair(6, 1, 1)
    degeneration2: Resistors = Resistors(20.0, 4.0, 4, track=2.0, stub=3.4, tall_via1=True)
    emitter_capacitors: Capacitors = Capacitors(8.2, 4, 4)
    load2: Resistors = Resistors(120.0, 3.0, 4)
    output_load: float = 100.0                          # ohm, floating, top cell
    output_load_width: float = 8.0

    # gain-control interface
    control_tail: int = 2                               # ratio to the reference
    control_units: int = 2                              # per side
    control_width: float = 10.0
    control_length: float = 1.0
    control_offset: Resistors = Resistors(900.0, 1.0, 2)  # both legs in series in the source of A
    control_load: Resistors = Resistors(4e3, 1.0, 2)
    divider: Resistors = Resistors(25e3, 0.5, 2)        # one leg of each chain in every pair
    divider_legs: tuple = (2, 3)                        # legs above and below each gate

    # tail mirror bank
    bank_width: float = 10.0
    bank_length: float = 1.0

    @property
    def currents(self):
        return self.tail1 * REFERENCE, self.tail2 * REFERENCE


SIZES = Sizes()
